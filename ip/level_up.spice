.subckt level_up vdd vddl vss sub a y yb

* nmos bulks on local vss taps, apart from the analog substrate tie, so that
* the edges of the shifter do not return through the tie

* input inverter on vddl, pmos well on vddl
xm1 ab a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ light load, under 1 ns
xm2 ab a vddl vddl sg13_hv_pmos w=3u l=0.4u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u  $ only 1.08 V of drive at ss

* pull-downs
xm3 nb a vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ overpowers load with 1.08 V gate
xm4 n ab vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same as xm3

* cross-coupled loads
xm5 nb n vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ weak, long channel
xm6 n nb vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ same as xm5

* output drivers
xm7 y nb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ drives switch gates
xm8 y nb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ balanced with xm7
xm9 yb n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm7
xm10 yb n vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same as xm8

* output routing
xc1 y vss cparasitic c=10f
xc2 yb vss cparasitic c=10f
.ends level_up
