current DAC source current against Iu x (1 + CODE) at the tissue-mode compliance extreme
.param vdd=1.8 code=0 mode=0 margins=0 sweep=1

.include ../spice/current_dac.spice

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Iib ib 0 10u

* The reference and the cascode bias also hold still with no current in
* them, and an ideal current source can then pull IB far below ground.
* ngspice found that state once, so IB starts one lvt VSG below VDD.
.nodeset v(ib)={vdd - 1.1}

* LOGIC LEVELS
Vmode mode_src 0 {mode*vdd}
Vc0 c0_src 0 {(code - 2*floor(code/2))*vdd}
Vc1 c1_src 0 {(floor(code/2) - 2*floor(code/4))*vdd}
Vc2 c2_src 0 {floor(code/4)*vdd}
Rmode mode_src mode 1k
Rc0 c0_src c0 1k
Rc1 c1_src c1 1k
Rc2 c2_src c2 1k

* OUTPUTS
* 50 kOhm at CODE 0 in tissue mode puts 250 mV across the skin, the
* electrodes 125 mV either side of mid-supply. The bridge's lvt pfet adds
* 4.5 mV at 5 uA at ss_cold, taken as 5 mV. SNK is the mirror image.
Vsrc src 0 {vdd/2 + 0.125 + 0.005}
Vsnk snk 0 {vdd/2 - 0.125 - 0.005}

Xdut vdd 0 ib mode c0 c1 c2 src snk current_dac

* OPERATING POINT CHECK
* This node reaches its DC value only in a true operating point. Its 1 s
* time constant leaves it near 0 V when ngspice falls back to its transient
* start after gmin and source stepping fail.
Vcheck check_src 0 1
Rcheck check_src op_check 1g
Ccheck op_check 0 1u

* With margins=1 (schematic only, the extraction renames devices) the
* saturation margins of XPB1's mirror stack and cascode are printed.
.csparam margins_on={margins}

* With sweep=0 only tissue mode at CODE 0 is read, which is all that a
* mismatch sample needs.
.csparam sweep_all={sweep}

.control
set num_threads=1

* A failed operating point leaves the constants plot current, where
* op_check reads 0.
setplot const
let op_check = 0

set modes = ( 0 1 )
set codes = ( 0 7 )
if sweep_all = 0
  set modes = ( 0 )
  set codes = ( 0 )
end

set failures = 0
set worst = 0
foreach mode_now $modes
  foreach code_now $codes
    alterparam mode = $mode_now
    alterparam code = $code_now
    reset
    destroy all
    op
    if op_check < 0.5
      echo "operating point failed: mode $mode_now, code $code_now"
      let failures_now = $failures + 1
      set failures = "$&failures_now"
      continue
    end
    let error_now = 100*(i(vsrc)/((5u + 15u*$mode_now)*(1 + $code_now)) - 1)
    let error_abs = abs(error_now)
    let worst_now = error_abs*(error_abs ge $worst) + $worst*(error_abs lt $worst)
    set worst = "$&worst_now"
    set error_{$mode_now}_{$code_now} = "$&error_now"
    if margins_on = 1 and $mode_now = 0 and $code_now = 0
      let mirror_margin_mv = 1000*(@m.xdut.xpb1.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpb1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let cascode_margin_mv = 1000*(@m.xdut.xpb1.xc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpb1.xc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      print mirror_margin_mv cascode_margin_mv
    end
  end
end

* FIGURES
* Only when every operating point read converged.
if $failures = 0
  echo "code0_tissue_error_pct = $error_0_0"
  if sweep_all = 1
    echo "code7_tissue_error_pct = $error_0_7"
    echo "code0_load_error_pct = $error_1_0"
    echo "code7_load_error_pct = $error_1_7"
    echo "worst_error_pct = $worst"
  end
end
.endc
.end
