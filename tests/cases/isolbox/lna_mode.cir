* Isolbox lines as the kit's KLayout deck writes them for lna_mode
.SUBCKT lna_mode C2|R2|vss R2|bias_off R1|R2|vcc R2|mid R1|nwell
+ C1|rfin
D$69 R2|mid \$42 C2|R2|vss isolbox a=900p p=120u
R$111 R1|R2|vcc R1|nwell C2|R2|vss rppd w=0.5u l=38.4u ps=0u b=0 m=1
.ENDS lna_mode
