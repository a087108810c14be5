* Gate rating garbled netlist
.subckt csa vdd vss inp inn vref out ibias clk gsel
xn out clk vss sg13_hv_nmos w=1u l=0.6u
.ends csa
