* NONA output follower

.subckt follower in out ibias vdd vss

* reference diode, 5 uA
Xmbn ibias ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS bias branch, 2.5 uA
Xmbsink vbp ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmbp vbp vbp vdd vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* current source, 50 uA
* Twenty times the diode and wide, so its Vdsat stays near 0.15 V at slow_cold
* under the 2.45 V pulse top.
Xmsource out vbp vdd vdd sg13_hv_pmos w=112u l=1u ng=1 as=38.08p ad=38.08p ps=224.68u pd=224.68u

* source follower, n-well on its source
Xmfollow vss in out out sg13_hv_pmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u

.ends follower
