* bias_alone: the bias block's sinks, mode levels and reference start-up, probed so that they hold on its extraction

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/comparator.spice
.param vdd=1.2

* Five op-amps and the comparator load the bias, as in the filter. The reference is read as
* the drop across its rppd (vdd to rs), because the extraction renumbers the
* devices and only nets keep their names.
.subckt unit vdd iref bw10 test
xbias iref j1 j2 j3 j4 j5 jc vcm test bw10 en10 en10b vdd 0 bias
vs1 ib1 j1 0
vs2 ib2 j2 0
vs3 ib3 j3 0
vs4 ib4 j4 0
vs5 ib5 j5 0
vsc ibc jc 0
evcm vf 0 vcm 0 1
xop1 n1 p1 o1p o1n vcm ib1 vdd 0 opamp
xop2 n2 p2 o2p o2n vcm ib2 vdd 0 opamp
xop3 n3 p3 o3p o3n vcm ib3 vdd 0 opamp
xop4 n4 p4 o4p o4n vcm ib4 vdd 0 opamp
xop5 n5 p5 o5p o5n vcm ib5 vdd 0 opamp
xf1p o1p p1 0 rppd w=1u l=77.58u
xf1n o1n n1 0 rppd w=1u l=77.58u
xi1p vf p1 0 rppd w=1u l=77.58u
xi1n vf n1 0 rppd w=1u l=77.58u
xf2p o2p p2 0 rppd w=1u l=77.58u
xf2n o2n n2 0 rppd w=1u l=77.58u
xi2p vf p2 0 rppd w=1u l=77.58u
xi2n vf n2 0 rppd w=1u l=77.58u
xf3p o3p p3 0 rppd w=1u l=77.58u
xf3n o3n n3 0 rppd w=1u l=77.58u
xi3p vf p3 0 rppd w=1u l=77.58u
xi3n vf n3 0 rppd w=1u l=77.58u
xf4p o4p p4 0 rppd w=1u l=77.58u
xf4n o4n n4 0 rppd w=1u l=77.58u
xi4p vf p4 0 rppd w=1u l=77.58u
xi4n vf n4 0 rppd w=1u l=77.58u
xf5p o5p p5 0 rppd w=1u l=77.58u
xf5n o5n n5 0 rppd w=1u l=77.58u
xi5p vf p5 0 rppd w=1u l=77.58u
xi5n vf n5 0 rppd w=1u l=77.58u
xcmp vf vf cout ibc vdd 0 comparator
ccout cout 0 5f
cen en10 0 5p
cenb en10b 0 5p
.ends unit

* supply ramp, 0 to vdd in 10 us
vramp supply 0 pwl(0 0 10u {vdd})
rsa supply sa 1
lsa sa vdda 1n
rsb supply sb 1
lsb sb vddb 1n

* copy a: 10 MHz mode, bw10 low from 30 to 40 us, test from 50 us
* copy b: 2 MHz mode throughout
vbwctl bwctl 0 pwl(0 1 30u 1 30.001u 0 40u 0 40.001u 1)
vtestctl testctl 0 pwl(0 0 50u 0 50.001u 1)
bbwa bwa 0 v = v(vdda) * v(bwctl)
btesta testa 0 v = v(vdda) * v(testctl)
ira vdda irefa pwl(0 0 15u 0 15.1u 20u)
irb vddb irefb pwl(0 0 15u 0 15.1u 20u)
xa vdda irefa bwa testa unit
xb vddb irefb 0 0 unit

.save v(vdda) v(vddb) v(xa.en10) v(xa.en10b) v(xb.en10) v(xb.en10b) v(xa.vcm) v(xb.vcm)
.save v(xa.xbias.rs) v(xb.xbias.rs)
.save i(v.xa.vs1) i(v.xa.vs2) i(v.xa.vs3) i(v.xa.vs4) i(v.xa.vs5) i(v.xa.vsc)
.save i(v.xb.vs1) i(v.xb.vs2) i(v.xb.vs3) i(v.xb.vs4) i(v.xb.vs5) i(v.xb.vsc)

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 55u 0 20n

* sink currents in uA
let sa1 = i(v.xa.vs1) / 1u
let sa2 = i(v.xa.vs2) / 1u
let sa3 = i(v.xa.vs3) / 1u
let sa4 = i(v.xa.vs4) / 1u
let sa5 = i(v.xa.vs5) / 1u
let sac = i(v.xa.vsc) / 1u
let sb1 = i(v.xb.vs1) / 1u
let sb2 = i(v.xb.vs2) / 1u
let sb3 = i(v.xb.vs3) / 1u
let sb4 = i(v.xb.vs4) / 1u
let sb5 = i(v.xb.vs5) / 1u
let sbc = i(v.xb.vsc) / 1u

* op-amp sinks: 10 MHz, 2 MHz (copy a after bw10 falls, and copy b), test
foreach n 1 2 3 4 5
  meas tran is{$n}_10m_ua avg sa{$n} from=27u to=29.9u
  meas tran is{$n}_2m_ua avg sa{$n} from=37u to=39.9u
  meas tran is{$n}_2m_b_ua avg sb{$n} from=27u to=29.9u
  meas tran is{$n}_test_ua avg sa{$n} from=53u to=55u
end
foreach n 1 2 3 4 5
  let value = is{$n}_10m_ua
  echo "sink_10m_ua = $&value"
  let value = is{$n}_2m_ua
  echo "sink_2m_ua = $&value"
  let value = is{$n}_2m_b_ua
  echo "sink_2m_ua = $&value"
  let value = is{$n}_test_ua
  echo "sink_test_ua = $&value"
end

* comparator sink: on in test mode, off in filter mode in either mode
meas tran ibc_test_ua avg sac from=53u to=55u
meas tran ibc_10m_ua avg sac from=27u to=29.9u
meas tran ibc_b_ua avg sbc from=27u to=29.9u
let ibc_off_a = abs(ibc_10m_ua) * 1000
let ibc_off_b = abs(ibc_b_ua) * 1000
echo "ibc_off_na = $&ibc_off_a"
echo "ibc_off_na = $&ibc_off_b"

* vcm in both modes
meas tran vcm_10m_v avg v(xa.vcm) from=27u to=29.9u
meas tran vcm_2m_v avg v(xa.vcm) from=37u to=39.9u
meas tran vcm_b_v avg v(xb.vcm) from=27u to=29.9u
echo "vcm_v = $&vcm_10m_v"
echo "vcm_v = $&vcm_2m_v"
echo "vcm_v = $&vcm_b_v"

* en10 and en10b against their rails: 10 MHz, 2 MHz, test with bw10 high, copy b
meas tran vdda_10m avg v(vdda) from=27u to=29.9u
meas tran vdda_2m avg v(vdda) from=37u to=39.9u
meas tran vdda_test avg v(vdda) from=53u to=55u
meas tran vddb_2m avg v(vddb) from=27u to=29.9u
meas tran en10_10m_v avg v(xa.en10) from=27u to=29.9u
meas tran en10b_10m_v avg v(xa.en10b) from=27u to=29.9u
meas tran en10_2m_v avg v(xa.en10) from=37u to=39.9u
meas tran en10b_2m_v avg v(xa.en10b) from=37u to=39.9u
meas tran en10_test_v avg v(xa.en10) from=53u to=55u
meas tran en10b_test_v avg v(xa.en10b) from=53u to=55u
meas tran en10_b_v avg v(xb.en10) from=27u to=29.9u
meas tran en10b_b_v avg v(xb.en10b) from=27u to=29.9u
let err1 = abs(en10_10m_v - vdda_10m) * 1e6
let err2 = abs(en10_2m_v) * 1e6
let err3 = abs(en10_test_v) * 1e6
let err4 = abs(en10_b_v) * 1e6
let err5 = abs(en10b_10m_v) * 1e6
let err6 = abs(en10b_2m_v - vdda_2m) * 1e6
let err7 = abs(en10b_test_v - vdda_test) * 1e6
let err8 = abs(en10b_b_v - vddb_2m) * 1e6
foreach k 1 2 3 4
  let value = err{$k}
  echo "en10_error_uv = $&value"
end
foreach k 5 6 7 8
  let value = err{$k}
  echo "en10b_error_uv = $&value"
end

* reference start-up from the supply ramp, before iref arrives: the drop across
* xrr is the reference current times a fixed rppd. The time it first reaches
* 90 % of its value at 14.9 us, and the last time it lies more than 1 % from it.
let refa = v(vdda) - v(xa.xbias.rs)
let refb = v(vddb) - v(xb.xbias.rs)
meas tran refa_end find refa at=14.9u
meas tran refb_end find refb at=14.9u
let lvl = 0.9 * refa_end
meas tran t90a when refa=$&lvl rise=1
let lvl = 0.9 * refb_end
meas tran t90b when refb=$&lvl rise=1
let t90a_us = t90a / 1u
let t90b_us = t90b / 1u
echo "ref_t90_us = $&t90a_us"
echo "ref_t90_us = $&t90b_us"
let win = time lt 14.9u
let settle_a = vecmax(time * win * (abs(refa - refa_end) gt 0.01 * refa_end)) / 1u
let settle_b = vecmax(time * win * (abs(refb - refb_end) gt 0.01 * refb_end)) / 1u
echo "ref_settle_us = $&settle_a"
echo "ref_settle_us = $&settle_b"

* mode switch: the last time any sink lies more than 1 % from its new value,
* after bw10 falls at 30 us and rises at 40 us
let errf = 0 * time
let errr = 0 * time
foreach n 1 2 3 4 5
  meas tran fin_f{$n} avg sa{$n} from=38u to=39.9u
  meas tran fin_r{$n} avg sa{$n} from=48u to=49.9u
  let d = abs(sa{$n} - fin_f{$n}) / fin_f{$n}
  let errf = (errf + d + abs(errf - d)) / 2
  let d = abs(sa{$n} - fin_r{$n}) / fin_r{$n}
  let errr = (errr + d + abs(errr - d)) / 2
end
let wf = (time gt 30u) * (time lt 39.9u)
let wr = (time gt 40u) * (time lt 49.9u)
let switch_fall_ns = (vecmax(time * wf * (errf gt 0.01)) - 30u) / 1n
let switch_rise_ns = (vecmax(time * wr * (errr gt 0.01)) - 40u) / 1n
echo "switch_settle_ns = $&switch_fall_ns"
echo "switch_settle_ns = $&switch_rise_ns"
.endc
.end
