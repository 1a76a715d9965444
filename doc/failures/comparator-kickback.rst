Kickback from a strong tail
===========================

With a 2/0.45 um tail the tail node fell by 0.6 V within 0.4 ns of the clock edge and pulled TOP, which sits behind the array and its drivers, down by 20 to 60 mV during integration. A 0.3/1 um tail keeps the pair near weak inversion, stretches integration to 6 to 13 ns and cuts the average disturbance to 2.5 mV at tt. What is left is a systematic offset of 2 to 3.6 mV that the in-place trim absorbs.
