* div: the divider load (tb/cml_div2.spice) halves a sine carrier at both band edges
* Input: a differential sine of amp volts a side (2 amp differential peak) at the buffer's common
* mode vdd - 0.3 V, through 300 ohm a side (the buffer's rsil loads); it starts at tsw, after the
* divider has free-run from its operating point. Bias: the bench's own 100 uA through
* 1 Mohm || 1 pF, as in every whole-circuit bench.
* Runs: carrier 3.6 and 5.1 GHz, each at 300 and 700 mV differential peak. Each run measures the
* carrier at the input pins over 40 rising crossings and the divider's slave output over 20,
* from tsw + 50 ns (divides within 50 ns of the input's start); ratio = carrier / divider.
* Prints div_ratio_<MHz>_<mV> for each run, div_ratio (the one farthest from 2), div_swing_mv
* (the smallest differential peak-to-peak of the slave output over the windows) and div_errors
* (measures that failed: each also prints an Error line, which fails the run).
* Steps: at most 5 ps (39 points a period at 5.1 GHz; the ratio of a locked divider is exact).
.include ../sim/kit_tt.spice
.include cml_div2.spice
.param vdd=1.2 fmhz=3600 swmv=300 tsw=5n
vddl vddl 0 dc {vdd}
iibd vddl ibd dc 100u
ribd ibd 0 1meg
cibd ibd 0 1p
vsp sp 0 dc {vdd-0.3} sin({vdd-0.3} {swmv/2000} {fmhz*1e6} {tsw})
vsn sn 0 dc {vdd-0.3} sin({vdd-0.3} {-swmv/2000} {fmhz*1e6} {tsw})
rsp sp inp 300
rsn sn inn 300
xdiv vddl 0 ibd inp inn cml_div2
.options method=gear reltol=1e-4
.control
save v(inp) v(inn) v(xdiv.sq) v(xdiv.sqn)
let errors = 0
let worst = 2
let swmin = 1e9
let npts = 0
foreach f 3600 5100
  foreach s 300 700
    alterparam fmhz=$f
    alterparam swmv=$s
    reset
    tran 5p 68n 0 5p
    let npts = npts + length(time)
    let vi = v(inp) - v(inn)
    let vq = v(xdiv.sq) - v(xdiv.sqn)
    let c1 = -1
    let c2 = -1
    let d1 = -1
    let d2 = -1
    let qmax = -1
    let qmin = 1
    meas tran c1 when vi=0 rise=1 td=55n
    meas tran c2 when vi=0 rise=41 td=55n
    meas tran d1 when vq=0 rise=1 td=55n
    meas tran d2 when vq=0 rise=21 td=55n
    meas tran qmax max vq from=55n to=68n
    meas tran qmin min vq from=55n to=68n
    if (c1 < 0) | (c2 <= c1) | (d1 < 0) | (d2 <= d1)
      echo "Error: div run at $f MHz, $s mV: a crossing was not found"
      let errors = errors + 1
      let r = 0
    else
      let r = (40/(c2 - c1))/(20/(d2 - d1))
    end
    let swq = (qmax - qmin)*1000
    if swq < swmin
      let swmin = swq
    end
    if abs(r - 2) > abs(worst - 2)
      let worst = r
    end
    echo div_ratio_{$f}_{$s} = $&r
  end
end
echo "div_ratio = $&worst"
echo "div_swing_mv = $&swmin"
echo "div_points = $&npts"
echo "div_errors = $&errors"
.endc
.end
