* AMPLIFY-STATE OPERATING POINT
* With the reset switches open, the coupled nodes are held only by off switches, and ngspice's
* operating point fails. These 100 Mohm bench resistors give each node a DC path to its reset
* level (1 Gohm still failed at the slow corner), not the level that the last reset left. In a
* DC solution each node sits within about 5 mV of vcm or vcmb, while in amplify the plates sit
* up to 24 mV from it. Where the operating point falls back to a transient one, the nodes stay
* where its ramp left them, because their time constant is 1 us or more. At fast this left the
* plates 57 to 137 mV above their amplify levels. The noise bench holds its plates with
* plate_hold.inc instead. The resistors are not part of the design, and their noise lies below
* 20 kHz.
Rhold_x2p xdut.xcore.x2p xdut.vcm 1e8
Rhold_x2n xdut.xcore.x2n xdut.vcm 1e8
Rhold_x3p xdut.xcore.x3p xdut.vcm 1e8
Rhold_x3n xdut.xcore.x3n xdut.vcm 1e8
Rhold_x4p xdut.xcore.x4p xdut.vcm 1e8
Rhold_x4n xdut.xcore.x4n xdut.vcm 1e8
Rhold_corep xdut.corep xdut.vcmb 1e8
Rhold_coren xdut.coren xdut.vcmb 1e8
