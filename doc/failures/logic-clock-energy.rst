Search-mode logic over the energy limit
=======================================

The first logic with the search modes put every search register behind one clock gate, open for the whole conversion, and gave each register-file byte a gate clocked from the free-running clock. The energy bench read 56.6 to 58.3 pJ for the full search against the specification's 50 pJ, of which the logic core took some 45 pJ: 56 flip-flops clocked at all 11 edges of a conversion, though the last code and the result change only at the end and the step-out state only in mode 4, and eight gates clocked at every edge to write a byte now and then.

Each group of registers now has its own gate, open only at the edges where it can change: the trial code and the bracket at rise 2 and at decisions, the step-out state only in mode 4, the result and the last code at the last decision, and the mode at idle edges. The eight byte gates take their clock from one gate that CFG_WE opens. The full search then read 46.69 pJ (clean-clone ``.ci/run`` of revision eedc6a9). Holding the bin and step-out comparators still outside their modes took it to 41.68 pJ (clean-clone ``.ci/run`` of revision 9132779). The logic core still takes two thirds of every conversion's energy, and the three energy ratio rows of the search modes stay in signoff/pending.
