* injector: skin current against nominal at every code, both modes, compliance extreme and low load
.include ../spice/bias.spice
.include ../spice/current_dac.spice
.include ../spice/h_bridge.spice
.include ../spice/cm_amp.spice
.include ../spice/pga_ota.spice
.include ../spice/pga.spice
.include ../spice/pga_string.spice
.include ../spice/demodulator.spice
.include ../spice/references.spice
.include ../spice/comparator.spice
.include ../spice/channel.spice

.param vdd=1.8 code=0 mode=0 rload=1k sweep=1

* SUPPLY AND REFERENCE
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.5
Iref vdd iref 10u

* LOGIC LEVELS
* PH is held high and BYP low, so SRC drives ELP and SNK pulls on ELN.
Vlow low 0 0
Vhigh high 0 {vdd}
Vmode mode_src 0 {mode*vdd}
Vc0 c0_src 0 {(code - 2*floor(code/2))*vdd}
Vc1 c1_src 0 {(floor(code/2) - 2*floor(code/4))*vdd}
Vc2 c2_src 0 {floor(code/4)*vdd}
Rph high ph 1k
Rbyp low byp 1k
Rstb low stb 1k
Rmode mode_src mode 1k
Rc0 c0_src c0 1k
Rc1 c1_src c1 1k
Rc2 c2_src c2 1k
Rg0 high g0 1k
Rg1 low g1 1k
Rg2 low g2 1k
Rg3 low g3 1k
Rg4 low g4 1k

* CHANNEL
Xdut vdd 0 iref mode elp eln outp outn ph byp stb c0 c1 c2 g0 g1 g2 g3 g4 hi lo channel

* LOAD
Vload elp load_a 0
Rload load_a eln {rload}

* OPERATING POINT CHECK
* This node reaches its DC value only in a true operating point. Its 1 s
* time constant leaves it near 0 V when ngspice falls back to its 10 us
* transient start (optran) after gmin and source stepping fail.
Vcheck check_src 0 1
Rcheck check_src op_check 1g
Ccheck op_check 0 1u

.csparam sweep_all={sweep}

.control
set num_threads=1

* An operating point that fails outright leaves the constants plot current,
* where op_check reads 0 instead of the stale value of the previous point.
setplot const
let op_check = 0

* SWEEP
* The full sweep reads every code in both modes at both loads. Without it
* only tissue mode, CODE 0, at the compliance extreme is read, which is all
* that a mismatch sample needs.
set modes = ( 0 1 )
set codes = ( 0 1 2 3 4 5 6 7 )
set loads = ( 1 0 )
if sweep_all = 0
  set modes = ( 0 )
  set codes = ( 0 )
  set loads = ( 1 )
end

set failures = 0
set worst = 0
foreach mode_now $modes
  foreach code_now $codes
    let current_nominal = (5u + 15u*$mode_now)*(1 + $code_now)

    * load 1 is the compliance extreme, 250 mV across the skin, load 0 is 100 Ohm
    foreach load_now $loads
      let rload_now = 100 + $load_now*(0.25/current_nominal - 100)
      alterparam rload = $&rload_now
      alterparam mode = $mode_now
      alterparam code = $code_now
      reset
      destroy all
      op
      if op_check > 0.5
        let error_now = 100*(i(vload)/((5u + 15u*$mode_now)*(1 + $code_now)) - 1)
        let error_abs = abs(error_now)
        let worst_now = error_abs*(error_abs ge $worst) + $worst*(error_abs lt $worst)
        set worst = "$&worst_now"
        set error_{$mode_now}_{$code_now}_{$load_now} = "$&error_now"
      else
        echo "operating point failed: mode $mode_now, code $code_now, load $load_now"
        let failures_now = $failures + 1
        set failures = "$&failures_now"
      end
    end
  end
end

* FIGURES
* Each figure comes only from operating points that converged. The
* information figures are at the compliance extreme.
if $failures = 0
  echo "worst_error_pct = $worst"
end
if $?error_0_0_1
  echo "code0_error_pct = $error_0_0_1"
end
if $?error_0_7_1
  echo "tissue_code7_error_pct = $error_0_7_1"
end
if $?error_1_0_1
  echo "load_code0_error_pct = $error_1_0_1"
end
if $?error_1_7_1
  echo "load_code7_error_pct = $error_1_7_1"
end
.endc
.end
