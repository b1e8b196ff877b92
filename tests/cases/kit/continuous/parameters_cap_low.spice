* area capacitance defined twice
.param sw_cap_mim_ca = {2e-15+corner_factor*-4e-16}
.param sw_cap_mim_ca = {1.6e-15}
