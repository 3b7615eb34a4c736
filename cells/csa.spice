* NONA charge preamplifier with continuous reset and buffer

* fast charge for a gate filter whose input sits high
* The comparator's mirror gives twice the half tail, so x idles at vdd and the charger is off.
* It turns on only when the filter output lags its input by more than nUt*ln2 (about 25 mV).
.subckt fastcharge_high filterin filterout tailgate vdd vss
XMa x filterin tail vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb y filterout tail vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail near 1.5 uA
XMtail tail tailgate vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mirror, two to one
XMy y y vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMx1 x y vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMx2 x y vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* charger, tens of uA
XMcharge filterout x vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends fastcharge_high

* fast charge for a gate filter whose input sits low
* Same idea with a PMOS pair; the charger is an NMOS follower that idles with its gate near vss.
.subckt fastcharge_low filterin filterout tailgate vdd vss
XMa x filterout tail vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb y filterin tail vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail near 1 uA
XMtail tail tailgate vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mirror, two to one
XMy y y vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMx1 x y vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMx2 x y vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* charger
XMcharge vdd x filterout vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends fastcharge_low

* one 10 fF cap_cmim unit, shared by Cf and Ctest
.subckt cap_unit plus minus
XC plus minus cap_cmim w=2.54u l=2.54u
.ends cap_unit

.subckt csa in test amp fb sense buf vref ibias ireset vdd vss

* reference diode, 5 uA
* The 1 V across its degeneration sets the bleed sink's noise floor near 4kT/Rs.
XMref ibias ibias sref vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRref sref vss vss rppd w=0.5u l=384.3u

* pmos bias diode, 5 uA
XMpsink vbp ibias spsink vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRpsink spsink vss vss rppd w=0.5u l=384.3u
XMpref vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load reference, 5 uA, 0.15 V degeneration
XMlsrc lref vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlref lref lref slref vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRlref slref vss vss rppd w=0.5u l=57.4u

* cascode bias, 0.3 V for the input drain
XMcsink vcp_raw ibias scsink vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRcsink scsink vss vss rppd w=0.5u l=384.3u
XRcshift vdd creplica vss rppd w=0.5u l=115.1u
XMcreplica vcp_raw vcp_raw creplica vdd sg13_hv_pmos w=6.7u l=0.5u ng=1 as=2.28p ad=2.28p ps=14.08u pd=14.08u

* cascode and buffer gate filters, 1 MOhm and 9 pF
* Bias noise on the cascode gate reaches the input through the input transistor's drain, and
* on the buffer's source it adds straight to the shaper's input, so both gates sit behind 18 kHz.
XRcascodefilter vcp_raw vcp vss rppd w=0.5u l=1923u
XCcascode1 vss vcp vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCcascode2 vss vcp vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCcascode3 vss vcp vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XRbufferfilter vbp vbp_filtered vss rppd w=0.5u l=1923u
XCbuffer1 vdd vbp_filtered vdd vdd sg13_hv_pmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCbuffer2 vdd vbp_filtered vdd vdd sg13_hv_pmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCbuffer3 vdd vbp_filtered vdd vdd sg13_hv_pmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u

* bleed gate filter, 1.5 MOhm and 30 pF
* The 5 uA reference sees a current gain of 60, so its noise must stay below 5 kHz.
XRbleedfilter ibias vbleed vss rppd w=0.5u l=2884u
XCbleed1 vss vbleed vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCbleed2 vss vbleed vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCbleed3 vss vbleed vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCbleed4 vss vbleed vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCbleed5 vss vbleed vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCbleed6 vss vbleed vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCbleed7 vss vbleed vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCbleed8 vss vbleed vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCbleed9 vss vbleed vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCbleed10 vss vbleed vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u

* load gate filter, 4 MOhm and 9 pF
XRloadfilter lref vload vss rppd w=0.5u l=7692u
XCload1 vss vload vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCload2 vss vload vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XCload3 vss vload vss vss sg13_hv_nmos w=100u l=10u ng=10 as=34p ad=34p ps=200.68u pd=200.68u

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

* feedback and test capacitors
XCf1 in fb cap_unit
XCf2 in fb cap_unit
XCf3 in fb cap_unit
XCf4 in fb cap_unit
XCf5 in fb cap_unit
XCt1 in test cap_unit
XCt2 in test cap_unit
XCt3 in test cap_unit
XCt4 in test cap_unit
XCt5 in test cap_unit
XCt6 in test cap_unit
XCt7 in test cap_unit
XCt8 in test cap_unit
XCt9 in test cap_unit
XCt10 in test cap_unit
XCt11 in test cap_unit
XCt12 in test cap_unit
XCt13 in test cap_unit
XCt14 in test cap_unit
XCt15 in test cap_unit
XCt16 in test cap_unit

* reset tail, 0.8 of the reference for a 10 us decay
XMrdiode ireset ireset vss vss sg13_hv_nmos w=1.25u l=4u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
XMrtail rtail ireset vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset pair, weak inversion, short channels
* The vref side sinks from the input directly, the sense side returns through the mirror,
* so the pair sinks charge when the output is below vref.
XMrsink in vref rtail vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrsense rmirror sense rtail vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrdiodep rmirror rmirror vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrreturn in rmirror vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slow loop tail, a quarter of the reset tail
XMssink sdiode ireset vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsdiode sdiode sdiode vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMstail stail sdiode vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slow transconductor
XMsref smirror vref stail vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMssense vcomp sense stail vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsmirror smirror smirror vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsout vcomp smirror vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* leakage compensation, held on 2 pF
XMcomp in vcomp vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XChold1 vcomp vss cap_cmim w=25.8u l=25.8u
XChold2 vcomp vss cap_cmim w=25.8u l=25.8u

* buffer, 40 uA, own n-well
XMbuf vss fb buf buf sg13_hv_pmos w=100u l=0.5u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
XMbufsrc buf vbp_filtered vdd vdd sg13_hv_pmos w=32u l=2u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u

.ends csa
