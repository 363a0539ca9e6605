* extracted_gdc.spice  Flat netlist in the port order of an extraction
.subckt gdc IN EN VCN VCP VDD VSS OUT
XMP1S p1 VCP VDD VDD sg13_lv_pmos w=0.74u l=0.3u
XMP1 X IN p1 VDD sg13_lv_pmos w=0.6u l=0.13u
XMN1 X IN n1e VSS sg13_lv_nmos w=0.3u l=0.13u
XMN1E n1e EN n1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMN1S n1 VCN VSS VSS sg13_lv_nmos w=0.37u l=0.3u
XMP2S p2 VCP VDD VDD sg13_lv_pmos w=0.74u l=0.3u
XMP2 OUT X p2 VDD sg13_lv_pmos w=0.6u l=0.13u
XMN2 OUT X n2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMN2S n2 VCN VSS VSS sg13_lv_nmos w=0.37u l=0.3u
C0 X VSS 0.5f
.ends gdc
.end
