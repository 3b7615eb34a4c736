* NONA csa reference branches and gate filters

.subckt csa_bias ibias vbleed vload vcp vbp_filtered early powerup vdd vss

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
XMcreplica vcp_raw vcp_raw creplica vdd sg13_hv_pmos w=6.7u l=0.5u ng=1 as=2.278p ad=2.278p ps=14.08u pd=14.08u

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

* power-up phases, local logic
* The bleed gate is driven by its follower early in the interval and finished on its own
* reference for the rest of it.
XMearlyinvn early_low early vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearlyinvp early_low early vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpowerupinvn powerup_low powerup vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpowerupinvp powerup_low powerup vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfinishn1 finish_low powerup finishmid vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfinishn2 finishmid early_low vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfinishp1 finish_low powerup vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfinishp2 finish_low early_low vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* filter bypasses for the interval
* Each closes across its filter resistor, so the gate settles on its own reference node
* (0.15 to 0.6 us on 9 pF) and is handed back at that node's voltage.
XMcascodebypass vcp_raw powerup_low vcp vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbufferbypass vbp powerup_low vbp_filtered vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMloadbypass lref powerup vload vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbleedbypass ibias finish_low vbleed vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bleed gate follower, about 80 uA early in the interval
* The reference node has about 207 kOhm, 6 us on the bleed filter's 30 pF, so a follower of it
* charges the filter first. Its mirror is wide for a low saturation voltage, because at 2.7 V
* the output sits only 0.5 V under vdd, and a 20u/1u mirror there left the gate 17 mV low. The
* feedback is taken before the switch and the pair is small, because the pair's tail jumps to vdd
* when it turns off and its gates then kick the reference and the filter through their capacitance.
XMfollowpass followbias early lref vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfollowclear followbias early_low vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfollowtail followtail followbias vss vss sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMfollowplus followdiode ibias followtail vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfollowminus followout followout followtail vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfollowdiode followdiode followdiode vdd vdd sg13_hv_pmos w=80u l=2u ng=8 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XMfollowmirror followout followdiode vdd vdd sg13_hv_pmos w=80u l=2u ng=8 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XMfollowconnect followout early_low vbleed vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* follower parked at vdd
* Off, every node of the follower is tied, so none floats on its leakage.
XMfollowoff followdiode early vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfollowtailoff followtail early vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfollowoutoff followout early vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends csa_bias
