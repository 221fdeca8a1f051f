.subckt level_down vddl vss sub a y

* nmos bulks on local vss taps, apart from the analog substrate tie, so that
* the edges of the shifter do not return through the tie

* the pmos wells sit on vddl because the cell has no vdd
xm1 yb a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ gate takes full vdd
xm2 yb a vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ only 1.08 V of drive at ss

* output inverter
xm3 y yb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives one logic input
xm4 y yb vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ balanced with xm3
.ends level_down
