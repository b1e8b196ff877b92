* area capacitance only, high
.param sw_cap_mim_ca = {2e-15+corner_factor*4e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
