Predriver stack node kicked above VDD
=====================================

In the stress run at ss_cold and 1.3 V the LV pMOS xdnp2 of the b8 driver saw 1.567 V from drain to source, 0.033 V under its rating, and xdnp1 beside it a junction forward bias of 0.267 V. The pull-down predriver is a NOR of d and enb with d on the supply side. While the driver is disabled its stack node is held at VDD by that device, and when d rises at rise 2 the node floats and the gate edge couples it above VDD until the junction clamps it. The series pMOS are now swapped, enb on the supply side, so the stack node sits near ground while the driver is disabled and a rising d moves it by a few hundred mV at most.
