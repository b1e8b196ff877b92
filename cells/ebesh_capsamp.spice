.subckt ebesh_capsamp a x vss

* sampling units, x on the top plate (c0)
XCunit0 x a sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1 $ 190 fF
XCunit1 x a sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCunit2 x a sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCunit3 x a sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCunit4 x a sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCunit5 x a sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCunit6 x a sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCunit7 x a sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1

* dummy ring
XCdummy0 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy1 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy2 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy3 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy4 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy5 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy6 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy7 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy8 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy9 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy10 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy11 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy12 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy13 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy14 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1
XCdummy15 vss vss sky130_fd_pr__cap_mim_m3_1 W=9.6 L=9.6 MF=1 mult=1 m=1

.ends ebesh_capsamp
