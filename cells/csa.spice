* NONA charge preamplifier core with continuous reset and buffer

.subckt csa in test amp fb sense buf vref vbleed vload vcp vbp_filtered ireset vdd vss

* input transistor, 330 uA, gm near 6.5 mS, 3 pF
XMin n1 in vdd vdd sg13_hv_pmos w=2800u l=0.4u ng=140 as=952p ad=952p ps=5600.68u pd=5600.68u

* bleed sink, 60 reference units, 300 uA
XMbleed n1 vbleed sbleed vss sg13_hv_nmos w=120u l=2u ng=12 as=40.8p ad=40.8p ps=240.68u pd=240.68u
XRbleed sbleed vss vss rppd w=4u l=51u

* pmos cascode, 30 uA
XMcasp amp vcp n1 vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* nmos cascode with booster
XMcasn amp vcg n2 vss sg13_hv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMboost vcg n2 vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMboostload vcg vbp_filtered vdd vdd sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* load sink, 6 load units, 30 uA
XMload n2 vload sload vss sg13_hv_nmos w=30u l=1u ng=3 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XRload sload vss vss rppd w=2u l=38.2u

* output load for the preamplifier loop's phase margin
XCcomp amp vss cap_cmim w=25.8u l=25.8u

* feedback and test capacitors, 10 fF cap_cmim units
XCf1 in fb cap_cmim w=2.54u l=2.54u
XCf2 in fb cap_cmim w=2.54u l=2.54u
XCf3 in fb cap_cmim w=2.54u l=2.54u
XCf4 in fb cap_cmim w=2.54u l=2.54u
XCf5 in fb cap_cmim w=2.54u l=2.54u
XCt1 in test cap_cmim w=2.54u l=2.54u
XCt2 in test cap_cmim w=2.54u l=2.54u
XCt3 in test cap_cmim w=2.54u l=2.54u
XCt4 in test cap_cmim w=2.54u l=2.54u
XCt5 in test cap_cmim w=2.54u l=2.54u
XCt6 in test cap_cmim w=2.54u l=2.54u
XCt7 in test cap_cmim w=2.54u l=2.54u
XCt8 in test cap_cmim w=2.54u l=2.54u
XCt9 in test cap_cmim w=2.54u l=2.54u
XCt10 in test cap_cmim w=2.54u l=2.54u
XCt11 in test cap_cmim w=2.54u l=2.54u
XCt12 in test cap_cmim w=2.54u l=2.54u
XCt13 in test cap_cmim w=2.54u l=2.54u
XCt14 in test cap_cmim w=2.54u l=2.54u
XCt15 in test cap_cmim w=2.54u l=2.54u
XCt16 in test cap_cmim w=2.54u l=2.54u

* reset tail, 0.78 of the reference for a 10 us decay
XMrdiode ireset ireset vss vss sg13_hv_nmos w=1.28u l=4u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
XMrtail rtail ireset vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset pair, weak inversion
* The vref side sinks from the input directly, the sense side returns through the mirror,
* so the pair sinks charge when the output is below vref. Their offset current lands on the
* compensation, so pair and mirror are sized for about 30 pA of it at one sigma.
XMrsink in vref rtail vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrsense rmirror sense rtail vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrdiodep rmirror rmirror vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrreturn in rmirror vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slow loop tail, a quarter of the reset tail
XMssink sdiode ireset vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsdiode sdiode sdiode vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMstail stail sdiode vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* standing source into the input, 150 pA
* The compensation can only sink, so this keeps its current positive against the pair's
* offset of either sign when the leakage is only 31 pA.
XMstanding in sdiode vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slow transconductor
* Its offset is the csa output's offset from vref, so it gets the larger devices.
XMsref smirror vref stail vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMssense vcomp sense stail vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsmirror smirror smirror vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsout vcomp smirror vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* leakage compensation, held on 2 pF
XMcomp in vcomp vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XChold1 vcomp vss cap_cmim w=25.8u l=25.8u
XChold2 vcomp vss cap_cmim w=25.8u l=25.8u

* buffer, 40 uA, own n-well
XMbuf vss fb buf buf sg13_hv_pmos w=100u l=0.5u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XMbufsrc buf vbp_filtered vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u

.ends csa
