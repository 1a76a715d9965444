Comparator clock high in reset
==============================

The latch of the kit clock gate keeps its value while CLK is low, so a reset in the low half of cycles 3 to 10 left CKC high, and it stayed high if CLK stopped. CKC is now ANDed with rst_n ahead of its buffer.
