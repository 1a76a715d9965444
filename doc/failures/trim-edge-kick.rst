Floating plate kicked by a trim edge
====================================

With t2 and t0 sampling high to centre the offset, the stress run at tt and 1.3 V saw b1 1.69 V above ground at rise 0, 0.39 V over VDD, a forward-biased junction in its driver and TG. The trim plates took their sampling code as soon as the drivers were disabled, while the bottom plates floated in the non-overlap gap before the TGs turned on, and the 2.5 units stepping by VDD coupled into b1's 1-unit plate through the extracted array. The same edge came at any trim code other than 16 before. The trim plates now take their sampling code when the TGs turn on and keep it after the TGs turn off while SAMPLE is high, until the drivers turn on (trim_sample is TGON or SAMPLE and not DRVON), so a trim plate only moves while every bottom plate is driven, except for PD raised while the TGs are on.
