.subckt ebesh_switches a x inn vout vcm p1 p1e p2 p2b vdd vss

* S2 bottom-plate switch
XMS2 x p1e vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.014 nrs=0.014 sa=0 sb=0 sd=0 mult=1 m=1 $ about 130 ohm at vcm at ss_cold on its lifted gate, sized with S5 for the least pedestal shift

* S3 park switch
XMS3 inn p1 vout vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1

* S4 flip switch
XMS4n a p2 vout vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.01556 nrs=0.01556 sa=0 sb=0 sd=0 mult=1 m=1 $ W/L 60
XMS4p a p2b vout vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.01167 nrs=0.01167 sa=0 sb=0 sd=0 mult=1 m=1 $ 2.1 kohm with MS4n at 0.85 V at ss_cold

* S5 feedback switch
XMS5 x p2 inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.85 nf=1 ad=1.1165 as=1.1165 pd=8.28 ps=8.28 nrd=0.03636 nrs=0.03636 sa=0 sb=0 sd=0 mult=1 m=1 $ least pedestal shift from tt to ss_cold and ff_hot

.ends ebesh_switches
