* poplin_bad: an inverter netlist given where Liberty belongs
.subckt INVx1_POPLIN A Y VDD VSS
MP Y A VDD VDD pmos w=0.054u l=0.02u
MN Y A VSS VSS nmos w=0.054u l=0.02u
.ends
