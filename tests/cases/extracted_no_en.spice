* extracted_no_en.spice  Extracted netlist that lost its EN port
.subckt gdc IN VCN VCP VDD VSS OUT
XMN1 OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends gdc
