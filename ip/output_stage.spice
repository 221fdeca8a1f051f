.subckt output_stage vdd vss sub ng pg out en_h enb_h vbn vbp vcn vcp

* output devices
xmop out pg vdd vdd sg13_hv_pmos w=60u l=0.5u ng=1 as=18p ad=18p ps=120.6u pd=120.6u  $ 20x xmps1, about 200 uA quiescent
xmon out ng vss sub sg13_hv_nmos w=30u l=0.5u ng=1 as=9p ad=9p ps=60.6u pd=60.6u  $ 20x xmns1, about 200 uA quiescent

* floating class-ab pair
xmfp ng vfp pg vdd sg13_hv_pmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u  $ 3x xmps2, long; the whole branch in it turns xmop off
xmfn pg vfn ng sub sg13_hv_nmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u  $ 3x xmns2, about 30 uA

* nmos translinear stack
xmbp n3 vbp vdd vdd sg13_hv_pmos w=12u l=1u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u  $ 10 uA from vbp
xmbpc vfn vcp n3 vdd sg13_hv_pmos w=24u l=1u ng=1 as=7.2p ad=7.2p ps=48.6u pd=48.6u  $ cascode for supply rejection
xmns2 vfn vfn n1 sub sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ replica of xmfn
xmns1 n1 n1 vss sub sg13_hv_nmos w=1.5u l=0.5u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u  $ replica of xmon

* pmos translinear stack
xmbn n4 vbn vss sub sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 10 uA from vbn
xmbnc vfp vcn n4 sub sg13_hv_nmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  $ cascode for supply rejection
xmps2 vfp vfp n2 vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ replica of xmfp, twice the overdrive of xmps1
xmps1 n2 n2 vdd vdd sg13_hv_pmos w=3u l=0.5u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u  $ replica of xmop

* power-down clamps
xmoffp pg en_h vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ small, off when enabled
xmoffn ng enb_h vss sub sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ small, off when enabled
xmofffp vfp en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ holds floating pmos off
xmofffn vfn enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ holds floating nmos off

.ends output_stage
