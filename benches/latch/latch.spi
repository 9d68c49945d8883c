latch bench: clock buffer and its load, the MSB and LSB switch-latch cells over their units
* DVDD comes from the rows' at (dvdd), never from AVDD; a run without it stops on the undefined parameter
.param x0 = 0 x1 = 0 x2 = 0 x3 = 0 x4 = 0 x5 = 0 x6 = 0 x7 = 0

* values
.include $ROOT/benches/latch/values.spi
.include $ROOT/build/latch_corners.spi
.param e0 = {t_first}
.csparam e0 = {e0}
.csparam period = {period}
.csparam x_early = {x_early}
.csparam x_late = {x_late}
.csparam halvings = {halvings}
.csparam near = {near}

* supplies
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VDCLK DVDD DVDD_C 0
VDMSB DVDD DVDD_M 0
VDLSB DVDD DVDD_L 0
VVSWL VSWL 0 {vswl}
VVBP VBP 0 {vbp}
VVBC VBC 0 {vbc}
BTEMP TEMP 0 V = temper

* clock: the wire as a pi, with both measured cells and the other inputs at its far end
VCLK CLK 0 PULSE(0 {dvdd} {t_first - t_edge / 2} {t_edge} {t_edge} {period / 2 - t_edge} {period})
XBUF CLK CKNEAR DVDD_C 0 dac10_clkbuf
CWN CKNEAR 0 {c_wire / 2}
RW CKNEAR CK {r_wire}
CWF CK 0 {c_wire / 2}
XOTHER CK DVDD 0 clock_inputs count={others}

.subckt clock_inputs CK DVDD VSS count=1
* count inputs in parallel, as fingers of one device each: the clock-phase inverters and the slave's
* pass nfet, whose source and drain sit on logic levels in a latch and on VSS here
XNC1 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w={count * 0.84} l=0.15 nf={count}
XPC1 CKB CK DVDD DVDD sky130_fd_pr__pfet_01v8 w={count * 1.68} l=0.15 nf={count}
XNC2 CKI CKB VSS VSS sky130_fd_pr__nfet_01v8 w={count * 0.84} l=0.15 nf={count}
XPC2 CKI CKB DVDD DVDD sky130_fd_pr__pfet_01v8 w={count * 1.68} l=0.15 nf={count}
XNT3 VSS CK VSS VSS sky130_fd_pr__nfet_01v8 w={count * 0.84} l=0.15 nf={count}
.ends clock_inputs

* data: trials at e1, e3, e5 and e7 with their own offsets, then a nominal rise and fall at e9 and e10
.param ramp = {t_edge / 2}
.param h = {period / 2}
VTM TM 0 PWL(0 0 {e0 + period + x0 - ramp} 0 {e0 + period + x0 + ramp} {dvdd}
+ {e0 + 3 * period + x1 - ramp} {dvdd} {e0 + 3 * period + x1 + ramp} 0
+ {e0 + 5 * period + x2 - ramp} 0 {e0 + 5 * period + x2 + ramp} {dvdd}
+ {e0 + 7 * period + x3 - ramp} {dvdd} {e0 + 7 * period + x3 + ramp} 0
+ {e0 + 8 * period + h - ramp} 0 {e0 + 8 * period + h + ramp} {dvdd}
+ {e0 + 9 * period + h - ramp} {dvdd} {e0 + 9 * period + h + ramp} 0)
VTL TL 0 PWL(0 0 {e0 + period + x4 - ramp} 0 {e0 + period + x4 + ramp} {dvdd}
+ {e0 + 3 * period + x5 - ramp} {dvdd} {e0 + 3 * period + x5 + ramp} 0
+ {e0 + 5 * period + x6 - ramp} 0 {e0 + 5 * period + x6 + ramp} {dvdd}
+ {e0 + 7 * period + x7 - ramp} {dvdd} {e0 + 7 * period + x7 + ramp} 0
+ {e0 + 8 * period + h - ramp} 0 {e0 + 8 * period + h + ramp} {dvdd}
+ {e0 + 9 * period + h - ramp} {dvdd} {e0 + 9 * period + h + ramp} 0)

* DUT
XM TM CK NBM OUTPM OUTNM AVDD DVDD_M VSWL 0 dac10_swlatch_msb
XL TL CK NBL OUTPL OUTNL AVDD DVDD_L VSWL 0 dac10_swlatch_lsb

* units
XUM0 AVDD VBP VBC NBM dac10_quad
XUM1 AVDD VBP VBC NBM dac10_quad
XUM2 AVDD VBP VBC NBM dac10_quad
XUM3 AVDD VBP VBC NBM dac10_quad
XUL AVDD VBP VBC NBL dac10_unit

* loads: R_T as an ideal resistor, since the bench signs off no resistor
RPM OUTPM 0 {r_t}
RNM OUTNM 0 {r_t}
RPL OUTPL 0 {r_t}
RNL OUTNL 0 {r_t}

* gear, because trapezoidal steps ring on the ammeters' currents through the quiet half periods
.option method=gear

.control
* vectors made before the first run stay in sight of every later one
let fraction = near
let lo = vector(8) * 0 + x_early
let hi = vector(8) * 0 + x_late
let x = lo
let run = 0
let stop = 0
let tolerance = 1e-3
if $?reltol
  let tolerance = $reltol
end
let tight = tolerance / 10

* each trial's record goes to the log, where the measure script judges it again; the first run
* goes on to the nominal edges at a tenth of the project's tolerance, and its trials lie halfway
* through the search, far from either boundary
while run < halvings
  let x = (lo + hi) / 2
  let v0 = x[0]
  let v1 = x[1]
  let v2 = x[2]
  let v3 = x[3]
  let v4 = x[4]
  let v5 = x[5]
  let v6 = x[6]
  let v7 = x[7]
  alterparam x0 = $&v0
  alterparam x1 = $&v1
  alterparam x2 = $&v2
  alterparam x3 = $&v3
  alterparam x4 = $&v4
  alterparam x5 = $&v5
  alterparam x6 = $&v6
  alterparam x7 = $&v7
  reset
  let stop = e0 + 8.25 * period
  if run = 0
    option reltol=$&tight
    let stop = e0 + 11 * period
  end
  tran 1n $&stop
  meas tran top find v(dvdd) at=e0 > /dev/null
  meas tran bottom find v(vswl) at=e0 > /dev/null
  let swing = top - bottom
  let high = top - fraction * swing
  let low = bottom + fraction * swing

  if run = 0
    * nominal edges
    meas tran tnow find v(temp) at=e0 > /dev/null
    echo "latch_bias $&latch_corner $&latch_temp $&tnow $&top $&bottom $&latch_crossing_limit_msb $&latch_crossing_limit_lsb $&latch_vb_rise_limit_msb $&latch_vb_rise_limit_lsb $&r_t"
    let mid = (top + bottom) / 2
    * CLK and CK swing from VSS to DVDD, the gates from VSWL
    let clkmid = top / 2
    let cell = 0
    foreach name msb lsb
      if cell = 0
        set gp = xm.gp
        set gn = xm.gn
        set nb = nbm
        set supply = vdmsb
      else
        set gp = xl.gp
        set gn = xl.gn
        set nb = nbl
        set supply = vdlsb
      end
      let edge = 9
      foreach way rise fall
        let at = e0 + edge * period
        let from = at - period / 4
        let to = at + period / 2
        if edge = 9
          meas tran dp trig v(clk) val=$&clkmid td=$&from rise=1 targ v($gp) val=$&mid td=$&from fall=1 > /dev/null
          meas tran dn trig v(clk) val=$&clkmid td=$&from rise=1 targ v($gn) val=$&mid td=$&from rise=1 > /dev/null
        else
          meas tran dp trig v(clk) val=$&clkmid td=$&from rise=1 targ v($gp) val=$&mid td=$&from rise=1 > /dev/null
          meas tran dn trig v(clk) val=$&clkmid td=$&from rise=1 targ v($gn) val=$&mid td=$&from fall=1 > /dev/null
        end
        meas tran vx find v($gp) when v($gp)=v($gn) td=$&at cross=1 > /dev/null
        meas tran vb find v($nb) at=$&at > /dev/null
        meas tran vbpeak max v($nb) from=$&at to=$&to > /dev/null
        meas tran charge integ i($supply) from=$&at to=$&to > /dev/null
        echo "latch_nominal $name $way $&dp $&dn $&vx $&vb $&vbpeak $&charge"
        let edge = edge + 1
      end
      let cell = cell + 1
    end
    let from = e0 + 9 * period - period / 4
    let to = from + period
    meas tran clock integ i(vdclk) from=$&from to=$&to > /dev/null
    meas tran buffer trig v(clk) val=$&clkmid td=$&from rise=1 targ v(ck) val=$&clkmid td=$&from rise=1 > /dev/null
    echo "latch_clock $&clock $&buffer"
    option reltol=$&tolerance
  end

  let cell = 0
  foreach name msb lsb
    if cell = 0
      set gp = xm.gp
      set gn = xm.gn
    else
      set gp = xl.gp
      set gn = xl.gn
    end
    let trial = 0
    foreach series setup_rise setup_fall hold_rise hold_fall
      let index = 4 * cell + trial
      let offset = x[index]
      let at = e0 + (1 + 2 * trial) * period
      let from = at - period / 4
      let to = at + period
      meas tran gpend find v($gp) at=$&to > /dev/null
      meas tran gnend find v($gn) at=$&to > /dev/null
      meas tran gpmin min v($gp) from=$&from to=$&to > /dev/null
      meas tran gpmax max v($gp) from=$&from to=$&to > /dev/null
      meas tran gnmin min v($gn) from=$&from to=$&to > /dev/null
      meas tran gnmax max v($gn) from=$&from to=$&to > /dev/null
      echo "latch_trial $&run $name $series $&offset $&gpend $&gnend $&gpmin $&gpmax $&gnmin $&gnmax"

      * a setup trial holds when the edge is taken, a hold trial when the gates move
      if trial = 0
        let holds = (gpend lt low) and (gnend gt high)
      end
      if trial = 1
        let holds = (gpend gt high) and (gnend lt low)
      end
      if trial = 2
        let holds = (gpmin lt high) or (gnmax gt low)
      end
      if trial = 3
        let holds = (gpmax gt low) or (gnmin lt high)
      end
      if holds
        let lo[$&index] = offset
      else
        let hi[$&index] = offset
      end
      let trial = trial + 1
    end
    let cell = cell + 1
  end
  let run = run + 1
end
.endc
.end
