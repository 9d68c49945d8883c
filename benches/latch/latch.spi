latch bench: clock buffer and its wire, an MSB switch-latch cell at each end of the wire and an LSB cell at its far end
* DVDD comes from the rows' at (dvdd), never from AVDD; a run without it stops on the undefined parameter
.param x0 = 0 x1 = 0 x2 = 0 x3 = 0 x4 = 0 x5 = 0 x6 = 0 x7 = 0
+ x8 = 0 x9 = 0 x10 = 0 x11 = 0 x12 = 0 x13 = 0 x14 = 0 x15 = 0
+ x16 = 0 x17 = 0 x18 = 0 x19 = 0 x20 = 0 x21 = 0 x22 = 0 x23 = 0

* values; fclk and vfs are the specification's corner values
.include $ROOT/benches/latch/values.spi
.include $ROOT/build/latch_corners.spi
.param e0 = {t_first}
.csparam e0 = {e0}
.csparam period = {period}
.csparam x_early = {x_early}
.csparam x_late = {x_late}
.csparam halvings = {halvings}
.csparam near = {near}
.csparam vfs = {vfs}

* supplies
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VDCLK DVDD DVDD_C 0
VDNEAR DVDD DVDD_N 0
VDMSB DVDD DVDD_M 0
VDLSB DVDD DVDD_L 0
VVSWL VSWL 0 {vswl}
* each cell's current out of its VSWL pin is positive, the charge it puts into VSWL
VSNEAR VSWL_N VSWL 0
VSMSB VSWL_M VSWL 0
VSLSB VSWL_L VSWL 0
VVBP VBP 0 {vbp}
VVBC VBC 0 {vbc}
BTEMP TEMP 0 V = temper

* clock: the wire in four pi sections from CKNEAR at the buffer to CK at the far end
VCLK CLK 0 PULSE(0 {dvdd} {t_first - t_edge / 2} {t_edge} {t_edge} {period / 2 - t_edge} {period})
XBUF CLK CKNEAR DVDD_C 0 dac10_clkbuf
CW0 CKNEAR 0 {c_wire / 8}
RW1 CKNEAR CK1 {r_wire / 4}
CW1 CK1 0 {c_wire / 4}
RW2 CK1 CK2 {r_wire / 4}
CW2 CK2 0 {c_wire / 4}
RW3 CK2 CK3 {r_wire / 4}
CW3 CK3 0 {c_wire / 4}
RW4 CK3 CK {r_wire / 4}
CW4 CK 0 {c_wire / 8}
XO0 CKNEAR DVDD 0 clock_inputs count={others_0}
XO1 CK1 DVDD 0 clock_inputs count={others_1}
XO2 CK2 DVDD 0 clock_inputs count={others_2}
XO3 CK3 DVDD 0 clock_inputs count={others_3}
XO4 CK DVDD 0 clock_inputs count={others_4}

.subckt clock_inputs CK DVDD VSS count=1
* count inputs in parallel, as fingers of one device each: the clock-phase inverters and the slave's
* pass nfet, whose source and drain sit on logic levels in a latch and on VSS here
XNC1 CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w={count * 0.84} l=0.15 nf={count}
XPC1 CKB CK DVDD DVDD sky130_fd_pr__pfet_01v8 w={count * 1.68} l=0.15 nf={count}
XNC2 CKI CKB VSS VSS sky130_fd_pr__nfet_01v8 w={count * 0.84} l=0.15 nf={count}
XPC2 CKI CKB DVDD DVDD sky130_fd_pr__pfet_01v8 w={count * 1.68} l=0.15 nf={count}
XNT3 VSS CK VSS VSS sky130_fd_pr__nfet_01v8 w={count * 0.84} l=0.15 nf={count}
* the extracted cell's wiring on CK, less what the gates above draw
CWIRE CK VSS {count * c_clock_wiring}
.ends clock_inputs

* data: eight trials, at every other edge from e1 to e15, then a nominal rise and fall at e17 and e18
.subckt data D s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0
* the trials take 0 to 1 and 1 to 0 for setup, then for hold, each first from the cell's old state and
* then from the new one; where the edge before a trial takes the other level, the data moves half a
* period after it
.param r = {t_edge / 2}
.param h = {period / 2}
VD D 0 PWL(0 0 {e0 + period + s0 - r} 0 {e0 + period + s0 + r} {dvdd}
+ {e0 + 2 * period + h - r} {dvdd} {e0 + 2 * period + h + r} 0
+ {e0 + 3 * period + s1 - r} 0 {e0 + 3 * period + s1 + r} {dvdd}
+ {e0 + 5 * period + s2 - r} {dvdd} {e0 + 5 * period + s2 + r} 0
+ {e0 + 6 * period + h - r} 0 {e0 + 6 * period + h + r} {dvdd}
+ {e0 + 7 * period + s3 - r} {dvdd} {e0 + 7 * period + s3 + r} 0
+ {e0 + 9 * period + s4 - r} 0 {e0 + 9 * period + s4 + r} {dvdd}
+ {e0 + 10 * period + h - r} {dvdd} {e0 + 10 * period + h + r} 0
+ {e0 + 11 * period + s5 - r} 0 {e0 + 11 * period + s5 + r} {dvdd}
+ {e0 + 13 * period + s6 - r} {dvdd} {e0 + 13 * period + s6 + r} 0
+ {e0 + 14 * period + h - r} 0 {e0 + 14 * period + h + r} {dvdd}
+ {e0 + 15 * period + s7 - r} {dvdd} {e0 + 15 * period + s7 + r} 0
+ {e0 + 16 * period + h - r} 0 {e0 + 16 * period + h + r} {dvdd}
+ {e0 + 17 * period + h - r} {dvdd} {e0 + 17 * period + h + r} 0)
.ends data
XTN TN data s0={x0} s1={x1} s2={x2} s3={x3} s4={x4} s5={x5} s6={x6} s7={x7}
XTM TM data s0={x8} s1={x9} s2={x10} s3={x11} s4={x12} s5={x13} s6={x14} s7={x15}
XTL TL data s0={x16} s1={x17} s2={x18} s3={x19} s4={x20} s5={x21} s6={x22} s7={x23}

* DUT
XN TN CKNEAR NBN OUTPN OUTNN AVDD DVDD_N VSWL_N 0 dac10_swlatch_msb
XM TM CK NBM OUTPM OUTNM AVDD DVDD_M VSWL_M 0 dac10_swlatch_msb
XL TL CK NBL OUTPL OUTNL AVDD DVDD_L VSWL_L 0 dac10_swlatch_lsb

* units
XUN0 AVDD VBP VBC NBN dac10_quad
XUN1 AVDD VBP VBC NBN dac10_quad
XUN2 AVDD VBP VBC NBN dac10_quad
XUN3 AVDD VBP VBC NBN dac10_quad
XUM0 AVDD VBP VBC NBM dac10_quad
XUM1 AVDD VBP VBC NBM dac10_quad
XUM2 AVDD VBP VBC NBM dac10_quad
XUM3 AVDD VBP VBC NBM dac10_quad
XUL AVDD VBP VBC NBL dac10_unit

* loads: R_T as an ideal resistor, since the bench signs off no resistor, returned to the voltage that
* the rest of the array's full-scale current puts on it, so the output that takes a cell's current
* sits at vfs
.param array_units = {latch_msb_cells * latch_msb_units + latch_lsb_cells}
VRESTM RESTM 0 {vfs * (1 - latch_msb_units / array_units)}
VRESTL RESTL 0 {vfs * (1 - 1 / array_units)}
RPN OUTPN RESTM {r_t}
RNN OUTNN RESTM {r_t}
RPM OUTPM RESTM {r_t}
RNM OUTNM RESTM {r_t}
RPL OUTPL RESTL {r_t}
RNL OUTNL RESTL {r_t}

* gear, because trapezoidal steps ring on the ammeters' currents through the quiet half periods
.option method=gear

.control
* vectors made before the first run stay in sight of every later one
let fraction = near
let count = 24
let lo = vector(count) * 0 + x_early
let hi = vector(count) * 0 + x_late
let x = lo
* each trial's data edge, whether it is a setup trial, and whether the cell already holds the new level
compose risings values 1 1 0 0 1 1 0 0
compose setups values 1 1 1 1 0 0 0 0
compose kept values 0 1 0 1 0 1 0 1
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
  let index = 0
  while index < count
    let value = x[index]
    alterparam x$&index = $&value
    let index = index + 1
  end
  reset
  let stop = e0 + 16.25 * period
  if run = 0
    option reltol=$&tight
    let stop = e0 + 19 * period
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
    meas tran vbpnow find v(vbp) at=e0 > /dev/null
    meas tran vbcnow find v(vbc) at=e0 > /dev/null
    echo "latch_bias $&latch_corner $&latch_temp $&tnow $&top $&bottom $&vbpnow $&vbcnow $&vfs $&latch_crossing_limit_msb $&latch_crossing_limit_lsb $&latch_vb_rise_limit_msb $&latch_vb_rise_limit_lsb $&r_t $&latch_vswl_budget $&latch_msb_cells $&latch_lsb_cells"
    let mid = (top + bottom) / 2
    * CLK and CK swing from VSS to DVDD, the gates from VSWL
    let clkmid = top / 2
    let cell = 0
    foreach name near msb lsb
      if cell = 0
        set gp = xn.gp
      set gn = xn.gn
        set nb = nbn
        set supply = vdnear
        set rail = vsnear
      end
      if cell = 1
        set gp = xm.gp
      set gn = xm.gn
        set nb = nbm
        set supply = vdmsb
        set rail = vsmsb
      end
      if cell = 2
        set gp = xl.gp
      set gn = xl.gn
        set nb = nbl
        set supply = vdlsb
        set rail = vslsb
      end
      let edge = 17
      foreach way rise fall
        let at = e0 + edge * period
        let from = at - period / 4
        let to = at + period / 2
        if edge = 17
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
        meas tran railcharge integ i($rail) from=$&at to=$&to > /dev/null
        echo "latch_nominal $name $way $&dp $&dn $&vx $&vb $&vbpeak $&charge $&railcharge"
        let edge = edge + 1
      end
      let cell = cell + 1
    end
    let from = e0 + 17 * period - period / 4
    let to = from + period
    meas tran clock integ i(vdclk) from=$&from to=$&to > /dev/null
    meas tran buffer trig v(clk) val=$&clkmid td=$&from rise=1 targ v(ck) val=$&clkmid td=$&from rise=1 > /dev/null
    meas tran nearbuffer trig v(clk) val=$&clkmid td=$&from rise=1 targ v(cknear) val=$&clkmid td=$&from rise=1 > /dev/null
    echo "latch_clock $&clock $&buffer $&nearbuffer"
    option reltol=$&tolerance
  end

  let cell = 0
  foreach name near msb lsb
    if cell = 0
      set gp = xn.gp
      set gn = xn.gn
    end
    if cell = 1
      set gp = xm.gp
      set gn = xm.gn
    end
    if cell = 2
      set gp = xl.gp
      set gn = xl.gn
    end
    let trial = 0
    foreach series setup_rise_0 setup_rise_1 setup_fall_1 setup_fall_0 hold_rise_0 hold_rise_1 hold_fall_1 hold_fall_0
      let index = 8 * cell + trial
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

      * a cell that holds a 1 has GP low and GN high; a setup trial holds when the edge takes the new
      * level, or keeps it still where the cell held it already, and a hold trial when the edge moves
      * the gates from the old level, or leaves them short of it where the cell held the new one
      if risings[trial] = 1
        let atnew = (gpend lt low) and (gnend gt high)
        let stillnew = (gpmax lt low) and (gnmin gt high)
        let atold = (gnend lt low) and (gpend gt high)
        let stillold = (gnmax lt low) and (gpmin gt high)
      else
        let atnew = (gnend lt low) and (gpend gt high)
        let stillnew = (gnmax lt low) and (gpmin gt high)
        let atold = (gpend lt low) and (gnend gt high)
        let stillold = (gpmax lt low) and (gnmin gt high)
      end
      if setups[trial] = 1
        if kept[trial] = 1
          let holds = stillnew
        else
          let holds = atnew
        end
      else
        if kept[trial] = 1
          let holds = not atold
        else
          let holds = not stillold
        end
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
