* behavioural stand-in for ebesh_th: as standin_th.spice, with 0.9 mV more held offset at code -4 only
.subckt ebesh_th vin vout vcm clk ibias trim0 trim1 trim2 trim3 trim4 vdd vss
bout vout vss V = v(vcm) + 2.3m + 0.4m*(v(clk) < 0.9 ? 1 : 0) + 0.7m*v(code)
+ + 0.9m*(v(clk) < 0.9 ? 1 : 0)*(abs(v(code) + 4) < 0.5 ? 1 : 0)
bcode code vss V = (v(trim4) > 0.9 ? -1 : 1)*((v(trim0) > 0.9 ? 1 : 0) + 2*(v(trim1) > 0.9 ? 1 : 0) + 4*(v(trim2) > 0.9 ? 1 : 0) + 8*(v(trim3) > 0.9 ? 1 : 0))
rin vin vss 1meg
rbias ibias vss 100k
.ends
