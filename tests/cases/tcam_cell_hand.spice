* tcam_cell, drawn by hand as the reference for the generated subcircuit
.subckt tcam_cell SH SL WLA WLB ML MG VDD VSS
* latch A (QA), written through WLA
XA1 QA WLA SH VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XA2 QAB WLA SL VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XNA1 QA QAB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XNA2 QAB QA VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XPA1 QA QAB VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XPA2 QAB QA VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
* latch B (QB), written through WLB
XB1 QB WLB SL VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XB2 QBB WLB SH VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XNB1 QB QBB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XNB2 QBB QB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XPB1 QB QBB VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XPB2 QBB QB VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
* compare node: each pass device with a PMOS beside it, so that CO reaches the full search-line level
XNA CO QA SL VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XPNA CO QAB SL VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XNB CO QB SH VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XPNB CO QBB SH VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
* hold stack, and the match-line pull-down on the row's match ground MG
XH1 CO QAB NH VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XH2 NH QBB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMS ML CO MG VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends tcam_cell
