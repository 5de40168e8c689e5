* tuning: the line's tuning curves, twelve points a band
.include analog/dline.sp

* supplies: line, receiver, tap inputs, logic
vsup vdd 0 {vdd}
vsl vddl 0 {vdd}
vsr vddr 0 {vdd}
vlog vddg 0 {vdd}

* reference through 1 kOhm with 1 ns edges
vin inp 0 pulse(0 {vdd} 0.2n 1n 1n 40n 80n)
Rs inp inr 1k
Xrx inr in vddr 0 rx

* band bits from the logic's output cells
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
Xd0 b0 s0 vddg 0 sg13g2_buf_2
Xd1 b1 s1 vddg 0 sg13g2_buf_2
Xd2 b2 s2 vddg 0 sg13g2_buf_2
Xwb0 b0 0 cparasitic c=21f
Xwb1 b1 0 cparasitic c=21f
Xwb2 b2 0 cparasitic c=21f

* the line and three standard tap inputs a tap
vc vctrl 0 0.8
Xl in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1 b2 vddl 0 dline
Xt0a tap0 vdd 0 tload
Xt0b tap0 vdd 0 tload
Xt0c tap0 vdd 0 tload
Xt1a tap1 vdd 0 tload
Xt1b tap1 vdd 0 tload
Xt1c tap1 vdd 0 tload
Xt2a tap2 vdd 0 tload
Xt2b tap2 vdd 0 tload
Xt2c tap2 vdd 0 tload
Xt3a tap3 vdd 0 tload
Xt3b tap3 vdd 0 tload
Xt3c tap3 vdd 0 tload
Xt4a tap4 vdd 0 tload
Xt4b tap4 vdd 0 tload
Xt4c tap4 vdd 0 tload
Xt5a tap5 vdd 0 tload
Xt5b tap5 vdd 0 tload
Xt5c tap5 vdd 0 tload
Xt6a tap6 vdd 0 tload
Xt6b tap6 vdd 0 tload
Xt6c tap6 vdd 0 tload
Xt7a tap7 vdd 0 tload
Xt7b tap7 vdd 0 tload
Xt7c tap7 vdd 0 tload
Xt8a tap8 vdd 0 tload
Xt8b tap8 vdd 0 tload
Xt8c tap8 vdd 0 tload

* Skip the plain Newton start of each operating point, as the bands bench does
.option method=trap noopiter klu
.control
set num_threads=1
let vv = @vsup[dc]
let vh = vv/2
let nbad = 0

* one rising edge for each band and vctrl, 0.30 to 0.85 V in twelve steps
let b = 0
while b < 8
  let x0 = vv*(b - 2*floor(b/2))
  let x1 = vv*(floor(b/2) - 2*floor(b/4))
  let x2 = vv*floor(b/4)
  alter vs0 dc = $&x0
  alter vs1 dc = $&x1
  alter vs2 dc = $&x2
  let k = 0
  while k < 12
    let vk = 0.30 + 0.05*k
    alter vc dc = $&vk
    stop when v(tap8) > $&vh
    tran 50p 80n 0 33p
    let t0 = -1
    let t8 = -1
    meas tran t0 when v(tap0)=$&vh rise=1
    meas tran t8 when v(tap8)=$&vh rise=1
    if (t0 > 0) & (t8 > t0)
      let d = (t8 - t0)*1e9
      echo "tuning: band $&b vctrl $&vk D $&d ns"
    else
      let nbad = nbad + 1
      echo "error: band $&b vctrl $&vk: no tap0 or tap8 edge"
    end
    destroy all
    let k = k + 1
  end
  echo "progress: band $&b done"
  let b = b + 1
end
if nbad > 0
  echo "error: $&nbad delay measures failed"
  quit 1
end
echo "tuning_points = 96"

* log the run's CPU time for the CI budget (scripts/cpu_table.py)
rusage time
.endc
.end
