* AMPLIFY-STATE OPERATING POINT
* With the reset switches open, the coupled nodes are held only by off switches, and ngspice's
* operating point fails. These 100 Mohm bench resistors give each node a DC path to its reset
* level (1 Gohm still failed at the slow corner). The node then settles where the resistor's
* current balances the leakage of the devices on it, not at the level that the last reset
* left. At fast the plates sit 57 to 137 mV above their amplify levels and the gain-stage tails
* follow them, while at tt and slow the plates are within 9 mV. The noise bench holds its
* plates with plate_hold.inc instead. These resistors are not part of the design: their time
* constant with the coupling caps is 1 us or more, and their noise lies below 20 kHz.
Rhold_x2p xdut.xcore.x2p xdut.vcm 1e8
Rhold_x2n xdut.xcore.x2n xdut.vcm 1e8
Rhold_x3p xdut.xcore.x3p xdut.vcm 1e8
Rhold_x3n xdut.xcore.x3n xdut.vcm 1e8
Rhold_x4p xdut.xcore.x4p xdut.vcm 1e8
Rhold_x4n xdut.xcore.x4n xdut.vcm 1e8
Rhold_corep xdut.corep xdut.vcmb 1e8
Rhold_coren xdut.coren xdut.vcmb 1e8
