NONA channel supply current

* supply ramp, then 50 us of settling
vsup vdd 0 pwl(0 0 10u {vdd})

* detector, 10 pF and leakage
cdet in vdd 10p
bleak 0 in i = 200p * pow(5, (temper - 27) / 58)

* bench pins
vvref vref_source 0 {vref}
rvref vref_source vref 100
rtest test 0 50
cout out 0 10p

* codes pt = 8, gain = 8
rpt0 pt0 0 1k
rpt1 pt1 0 1k
rpt2 pt2 0 1k
rpt3 pt3 vdd 1k
rgain0 gain0 0 1k
rgain1 gain1 0 1k
rgain2 gain2 0 1k
rgain3 gain3 vdd 1k

.include $ROOT/cells/nona.spice
Xdut in test out vref pt0 pt1 pt2 pt3 gain0 gain1 gain2 gain3 vdd vss nona
vground vss 0 0

.control
set num_threads=1
save i(vsup)
tran 20n 70u 0 200n
meas tran isup avg i(vsup) from=60u to=70u
if isup < 0
  let ma = -isup * 1e3
  echo "idd_ma = $&ma"
end
.endc
.end
