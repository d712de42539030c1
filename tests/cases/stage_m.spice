* expected netlist of stage_m: the sizes in cells/stage.py on the stage's connections, kept as a test case
.subckt stage_m IN OUT VBP VBN VDD VSS
XMPS np VBP VDD VDD sg13_hv_pmos w=48u l=4u ng=6
XMP OUT IN np VDD sg13_hv_pmos w=16.5u l=0.45u ng=2
XMN OUT IN nn VSS sg13_hv_nmos w=7.5u l=0.45u ng=1
XMNS nn VBN VSS VSS sg13_hv_nmos w=22u l=4u ng=4
.ends stage_m
