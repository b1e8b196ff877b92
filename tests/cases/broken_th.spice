* a netlist whose top cell lacks a port, so ngspice must fail
.subckt ebesh_th vin vout vcm clk ibias trim0 trim1 trim2 trim3 vdd vss
rout vout vcm 1k
.ends
