residual: 500 Hz differential residual of fdota_g10 for a 100 mV common-mode tone at the inputs

xdut vip vin outp outn vocm en vdd vss fdota_g10
vdd vdd 0 {vdd}
vss vss 0 0
* powered up from en low, then one period of the tone from 40 us
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
vcm vip 0 sin(0.9 0.1 500 40u)
vtie vin vip 0
cvo vocm 0 1p
clp outp 0 2p
cln outn 0 2p
* the residual is microvolts on 0.9 V nodes, so the voltage tolerances are set well below the
* default. the current tolerance keeps its default: at 1e-15 A klu ran seven times longer at
* ff_cold_high_rhi, and at tt the figures were the same.
* at the 2 us step the enable edge stopped one mismatch sample at ff_cold_high_rhi on a time step
* too small; 1 Tohm from every node to ground carries it through and moves the residual by 0.004 %
.option method=gear reltol=1e-5 vntol=1e-9 rshunt=1e12

* the extracted fdota_g10 has thousands of resistor pieces; klu solves that matrix many times
* faster than the default sparse solver, to the same figures
.option klu

.control
* the kit resistor's expression has false solutions. a starting point with en low that draws
* more than 1 uA or has an output outside the rails is one, and source stepping solves it again.
* a run that leaves the rails or ends drawing more than 1 mA has jumped to another; it runs once
* more from a source-stepped start at a finer maximum step, and then counts as failed
op
let false_start = (-i(vdd) gt 1e-6) + (v(outp) gt v(vdd)) + (v(outp) lt 0) + (v(outn) gt v(vdd)) + (v(outn) lt 0)
if false_start > 0
  echo note: false starting point, source stepping instead
  option noopiter
end
let sane = 0
foreach step 2u 0.5u
  if sane = 0
    tran 2u 2.04m 0 $step
    let last = length(time) - 1
    let lowest = (vecmin(v(outp)) lt vecmin(v(outn)) ? vecmin(v(outp)) : vecmin(v(outn)))
    let highest = (vecmax(v(outp)) gt vecmax(v(outn)) ? vecmax(v(outp)) : vecmax(v(outn)))
    let sane = (lowest ge -0.1) * (highest le v(vdd)[last] + 0.1) * (-i(vdd)[last] le 1e-3)
    option noopiter
  end
end
let idd_end_ua = -i(vdd)[last] * 1e6
if sane = 0
  echo failed run: outputs from $&lowest V to $&highest V and $&idd_end_ua uA at the end
else
  linearize v(outp) v(outn)
  wrdata residual.txt v(outp) v(outn)
  * the window starts with the tone and holds one whole period at the 2 us step; a last point
  * one period on would repeat the first and let the output offset leak into the sum
  let step = time[1] - time[0]
  let first = 40e-6 / step
  let stop = first + 1 / (500 * step) - 1
  let t = time[first,stop]
  let vod = v(outp)[first,stop] - v(outn)[first,stop]
  let phase = 2 * pi * 500 * (t - 40e-6)
  let in_phase = 2 * mean(vod * sin(phase))
  let quadrature = 2 * mean(vod * cos(phase))
  let vres_uv = sqrt(in_phase * in_phase + quadrature * quadrature) * 1e6
  let window_periods = (time[stop] - time[first] + step) * 500
  echo window_periods = $&window_periods
  echo vres_uv = $&vres_uv
end
.endc
.end
