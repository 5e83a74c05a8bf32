* a cell with fcamp's ports for the operating-area tests of tests/crossings.test, written for them:
* an ideal gain makes the follower, an NMOS has its bulk current read through Vbulk, and a PMOS
* sits between vdd and out with its gate on pd
.subckt fcamp vdd vss inp inn out ibias pd
Eamp out vss inp inn 1e4
XMN vdd inp vss nbulk sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10
+ nf=1
Vbulk nbulk vss 0
XMP out pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1
Rbias ibias vss 100k
.ends
