dco bench: every band at both fine ends, fine gain, temperature step and power

.param edge=80p segment=10n settle=25n single=35n
.param stair={settle+64*segment}
.csparam vhalf={vdd/2}
.csparam vhigh={vdd}
.csparam segment={segment}
.csparam settle={settle}
.csparam stair={stair}
.csparam single={single}

* bias and dco on their own supplies, so the dco power excludes the bias
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 nbias pbias bias
vdco vdd_dco 0 {vdd}
xdut vdd_dco 0 nbias pbias en band5 band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 out dco

* reads back the simulation temperature
vtemp temp_probe 0 0
rtemp temp_probe 0 1k

* divider clk and output buffer in, about 15 fF together
cload out 0 15f

* every run starts from the stopped ring
ven en_source 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd})
ren en_source en 1k

* band code counts up by one each segment after the settling time
vband0 band0_source 0 pulse(0 {vdd} {settle+segment} {edge} {edge} {segment-edge} {2*segment})
vband1 band1_source 0 pulse(0 {vdd} {settle+2*segment} {edge} {edge} {2*segment-edge} {4*segment})
vband2 band2_source 0 pulse(0 {vdd} {settle+4*segment} {edge} {edge} {4*segment-edge} {8*segment})
vband3 band3_source 0 pulse(0 {vdd} {settle+8*segment} {edge} {edge} {8*segment-edge} {16*segment})
vband4 band4_source 0 pulse(0 {vdd} {settle+16*segment} {edge} {edge} {16*segment-edge} {32*segment})
vband5 band5_source 0 pulse(0 {vdd} {settle+32*segment} {edge} {edge} {32*segment-edge} {64*segment})
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
rband4 band4_source band4 1k
rband5 band5_source band5 1k

* fine word, static in each run
vfine0 fine0_source 0 0
vfine1 fine1_source 0 0
vfine2 fine2_source 0 0
vfine3 fine3_source 0 0
vfine4 fine4_source 0 0
vfine5 fine5_source 0 0
vfine6 fine6_source 0 0
vfine7 fine7_source 0 0
vfine8 fine8_source 0 0
vfine9 fine9_source 0 0
rfine0 fine0_source fine0 1k
rfine1 fine1_source fine1 1k
rfine2 fine2_source fine2 1k
rfine3 fine3_source fine3 1k
rfine4 fine4_source fine4 1k
rfine5 fine5_source fine5 1k
rfine6 fine6_source fine6 1k
rfine7 fine7_source fine7 1k
rfine8 fine8_source fine8 1k
rfine9 fine9_source fine9 1k

.options method=trap

.control
set num_threads=1
shell rm -f dco_bands.txt dco_points.txt measure.log

* vectors made after the first tran vanish with its plot, so every one that
* outlives a run is made here
let low = vector(64)
let high = vector(64)
let failures = 0
let pass = 0
let point = 0
let gain_band = -1
let power_band = -1
let power_code = 0
let base_temp = 0
let step_temp = 0
let fine256_hz = 0
let fine512_hz = 0
let fine768_hz = 0
let step512_hz = 0
let power_hz = 0
let power_w = 0
let bias_power_w = 0

* band staircases at fine 0 and fine 1023
while pass < 2
  let level = pass * vhigh
  alter vfine0 dc = $&level
  alter vfine1 dc = $&level
  alter vfine2 dc = $&level
  alter vfine3 dc = $&level
  alter vfine4 dc = $&level
  alter vfine5 dc = $&level
  alter vfine6 dc = $&level
  alter vfine7 dc = $&level
  alter vfine8 dc = $&level
  alter vfine9 dc = $&level
  tran 10p $&stair
  let band = 0
  while band < 64
    let start = settle + band * segment + 3n
    let stop = settle + (band + 1) * segment
    let first = -1
    let third = -1
    meas tran first when v(out)=$&vhalf rise=1 from=$&start >> measure.log
    meas tran third when v(out)=$&vhalf rise=3 from=$&start >> measure.log
    if first < 0 or third < 0 or third > stop
      let failures = failures + 1
      let frequency = 0
    else
      let frequency = 2 / (third - first)
    end
    if pass = 0
      let low[band] = frequency
    else
      let high[band] = frequency
    end
    let band = band + 1
  end
  let pass = pass + 1
end

let band = 0
while band < 64
  let fine0_hz = low[band]
  let fine1023_hz = high[band]
  print band fine0_hz fine1023_hz >> dco_bands.txt
  let band = band + 1
end

* band nearest 1 GHz, and band and fine code nearest 1.1 GHz
let gain_distance = 1e12
let power_distance = 1e12
let band = 0
while band < 64
  let centre = (low[band] + high[band]) / 2
  let distance = abs(centre - 1e9)
  if distance < gain_distance
    let gain_distance = distance
    let gain_band = band
  end
  let distance = abs(centre - 1.1e9)
  if low[band] <= 1.1e9 and high[band] >= 1.1e9 and distance < power_distance
    let power_distance = distance
    let power_band = band
  end
  let band = band + 1
end
if power_band < 0
  let failures = failures + 1
  let power_band = 0
  let power_code = 0
else
  let power_code = floor(1023 * (1.1e9 - low[power_band]) / (high[power_band] - low[power_band]) + 0.5)
end

* the temperature step goes down from 125 C to stay inside the range
let base_temp = @rtemp[temp]
let step_temp = base_temp + 20
if base_temp > 100
  let step_temp = base_temp - 20
end

* static runs: fine 256, 512 and 768 at the gain band, 512 again after the
* temperature step, then the power point twice, the second time with the
* code corrected by a secant because the fine curve is not straight
while point < 6
  let code = 256
  if point = 1 or point = 3
    let code = 512
  end
  if point = 2
    let code = 768
  end
  let code_band = gain_band
  if point >= 4
    let code = power_code
    let code_band = power_band
  end

  * held band: both pulse levels equal
  let level = vhigh * (floor(code_band) - 2 * floor(code_band / 2))
  alter @vband0[pulse] = [ $&level $&level 0 80p 80p 1n 2n ]
  let level = vhigh * (floor(code_band / 2) - 2 * floor(code_band / 4))
  alter @vband1[pulse] = [ $&level $&level 0 80p 80p 1n 2n ]
  let level = vhigh * (floor(code_band / 4) - 2 * floor(code_band / 8))
  alter @vband2[pulse] = [ $&level $&level 0 80p 80p 1n 2n ]
  let level = vhigh * (floor(code_band / 8) - 2 * floor(code_band / 16))
  alter @vband3[pulse] = [ $&level $&level 0 80p 80p 1n 2n ]
  let level = vhigh * (floor(code_band / 16) - 2 * floor(code_band / 32))
  alter @vband4[pulse] = [ $&level $&level 0 80p 80p 1n 2n ]
  let level = vhigh * (floor(code_band / 32) - 2 * floor(code_band / 64))
  alter @vband5[pulse] = [ $&level $&level 0 80p 80p 1n 2n ]

  let level = vhigh * (floor(code) - 2 * floor(code / 2))
  alter vfine0 dc = $&level
  let level = vhigh * (floor(code / 2) - 2 * floor(code / 4))
  alter vfine1 dc = $&level
  let level = vhigh * (floor(code / 4) - 2 * floor(code / 8))
  alter vfine2 dc = $&level
  let level = vhigh * (floor(code / 8) - 2 * floor(code / 16))
  alter vfine3 dc = $&level
  let level = vhigh * (floor(code / 16) - 2 * floor(code / 32))
  alter vfine4 dc = $&level
  let level = vhigh * (floor(code / 32) - 2 * floor(code / 64))
  alter vfine5 dc = $&level
  let level = vhigh * (floor(code / 64) - 2 * floor(code / 128))
  alter vfine6 dc = $&level
  let level = vhigh * (floor(code / 128) - 2 * floor(code / 256))
  alter vfine7 dc = $&level
  let level = vhigh * (floor(code / 256) - 2 * floor(code / 512))
  alter vfine8 dc = $&level
  let level = vhigh * (floor(code / 512) - 2 * floor(code / 1024))
  alter vfine9 dc = $&level

  if point = 3
    option temp = $&step_temp
  else
    option temp = $&base_temp
  end

  tran 10p $&single
  let start = single - 10n
  let first = -1
  let ninth = -1
  let current = 1
  let bias_current = 1
  meas tran first when v(out)=$&vhalf rise=1 from=$&start >> measure.log
  meas tran ninth when v(out)=$&vhalf rise=9 from=$&start >> measure.log
  if first < 0 or ninth < 0
    let failures = failures + 1
    let frequency = 0
  else
    let frequency = 8 / (ninth - first)
    meas tran current avg i(vdco) from=$&first to=$&ninth >> measure.log
    meas tran bias_current avg i(vbias) from=$&first to=$&ninth >> measure.log
  end

  if point = 0
    let fine256_hz = frequency
  end
  if point = 1
    let fine512_hz = frequency
  end
  if point = 2
    let fine768_hz = frequency
  end
  if point = 3
    let step512_hz = frequency
  end
  if point = 4
    if frequency > low[power_band]
      let power_code = floor(power_code * (1.1e9 - low[power_band]) / (frequency - low[power_band]) + 0.5)
    end
    if power_code > 1023
      let power_code = 1023
    end
  end
  if point = 5
    let power_hz = frequency
    let power_w = -current * vhigh
    let bias_power_w = -bias_current * vhigh
  end
  let point = point + 1
end

let temp_c = base_temp
let step_temp_c = step_temp
print fine256_hz fine512_hz fine768_hz temp_c step512_hz step_temp_c >> dco_points.txt
print gain_band power_band power_code >> dco_points.txt
print power_hz power_w bias_power_w failures >> dco_points.txt
.endc

.end
