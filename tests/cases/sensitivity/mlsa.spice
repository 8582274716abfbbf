* a made-up extracted sense amplifier: one finger of each matched device, and devices the deck must skip
.subckt mlsa ML VREF CH SE MATCH VDD VSS
X0 t ML x1 VSS sg13_hv_nmos w=1.5u l=1.5u pre_layout=0
X1 x1 ML t VSS sg13_hv_nmos w=1.5u l=1.5u pre_layout=0
X2 t ref x2 VSS sg13_hv_nmos w=1.5u l=1.5u pre_layout=0
X3 outn outp x1 VSS sg13_hv_nmos w=1.8u l=0.9u pre_layout=0
X4 outp outn x2 VSS sg13_hv_nmos w=1.8u l=0.9u pre_layout=0
X5 outn outp VDD VDD sg13_hv_pmos w=1u l=0.55u pre_layout=0
X6 outp outn VDD VDD sg13_hv_pmos w=1u l=0.55u pre_layout=0
X7 outn outp VDD VDD sg13_hv_nmos w=1u l=0.55u pre_layout=0
C0 ML VSS 1f
.ends mlsa
