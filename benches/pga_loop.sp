* pga_loop: differential and common-mode loop gain of the PGA, both OTA loops broken
.include ../spice/bias.spice
.include ../spice/pga_ota.spice
.include ../spice/pga.spice
.include ../spice/pga_string.spice

.param vdd=1.8 gain_db=16

* SUPPLY, GAIN SELECT
VDD vdd 0 {vdd}
Vmid mid 0 {vdd/2}
VG0 g0 0 {gain_db == 0 ? vdd : 0}
VG1 g1 0 {gain_db == 8 ? vdd : 0}
VG2 g2 0 {gain_db == 16 ? vdd : 0}
VG3 g3 0 {gain_db == 24 ? vdd : 0}
VG4 g4 0 {gain_db == 32 ? vdd : 0}

* ELECTRODES
* Shared by the four copies below through their own 1 kOhm sources.
Vcm cm 0 {vdd/2}

* LOOP BREAKS
* Tian's method: each copy breaks both OTA outputs from the network, with a
* series voltage source (copies V) or a shunt current source (copies I),
* driven in antiphase (D) or in phase (C). Each copy has its own bias block,
* whose unused outputs sink into or source from 50 kOhm.
.subckt loop_copy vdd mid cm g0 g1 g2 g3 g4 ap an bp bn
Iref vdd iref 10u
XBIAS vdd 0 iref ib1 ib2 ibn3 ibp1 ibp2 ibp3 bias
Rbn3 vdd ibn3 50k
Rbp1 ibp1 0 50k
Rbp2 ibp2 0 50k
Rbp3 ibp3 0 50k
Rsp cm inp 1k
Rsn cm inn 1k
Cep inp 0 2p
Cen inn 0 2p
XOTA1 vdd 0 ib1 inp fbp ap pga_ota
XOTA2 vdd 0 ib2 inn fbn an pga_ota
XFB vdd 0 bp bn fbp fbn cms g0 g1 g2 g3 g4 pga_string
Ccms cms 0 50f
Rlp bp mid 2meg
Rln bn mid 2meg
Clp bp 0 1p
Cln bn 0 1p
.ends loop_copy

XDV vdd mid cm g0 g1 g2 g3 g4 adv1 adv2 bdv1 bdv2 loop_copy
VDV1 bdv1 adv1 dc 0 ac 1
VDV2 bdv2 adv2 dc 0 ac 1 180

XDI vdd mid cm g0 g1 g2 g3 g4 adi1 adi2 bdi1 bdi2 loop_copy
VDI1 bdi1 adi1 dc 0
VDI2 bdi2 adi2 dc 0
IDI1 0 adi1 dc 0 ac 1
IDI2 0 adi2 dc 0 ac 1 180

XCV vdd mid cm g0 g1 g2 g3 g4 acv1 acv2 bcv1 bcv2 loop_copy
VCV1 bcv1 acv1 dc 0 ac 1
VCV2 bcv2 acv2 dc 0 ac 1

XCI vdd mid cm g0 g1 g2 g3 g4 aci1 aci2 bci1 bci2 loop_copy
VCI1 bci1 aci1 dc 0
VCI2 bci2 aci2 dc 0
ICI1 0 aci1 dc 0 ac 1
ICI2 0 aci2 dc 0 ac 1

.control
set num_threads=1
save adv1 bdv1 acv1 bcv1 i(vdi1) i(vci1)
ac dec 40 100 1g

* RETURN RATIOS
let tv_dm = -v(adv1)/v(bdv1)
let ti_dm = (1 + i(vdi1))/(-i(vdi1))
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -v(acv1)/v(bcv1)
let ti_cm = (1 + i(vci1))/(-i(vci1))
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let db_dm = db(t_dm)
let db_cm = db(t_cm)
let ph_dm = 180/pi*cph(t_dm)
let ph_cm = 180/pi*cph(t_cm)

* MARGINS
* A missing crossover leaves -180 deg, so the row fails rather than reusing a value.
let pm_dm = -180
let pm_cm = -180
let fc_dm = 0
let fc_cm = 0
meas ac fc_dm when db_dm=0 fall=last
meas ac fc_cm when db_cm=0 fall=last
if fc_dm > 0
  meas ac phx_dm find ph_dm at=fc_dm
  let pm_dm = 180 + phx_dm
end
if fc_cm > 0
  meas ac phx_cm find ph_cm at=fc_cm
  let pm_cm = 180 + phx_cm
end

* MARGINS NEAR THE CROSSING
* The least of 180 + phase over every frequency where the loop gain lies
* within 3 dB of unity, with the band's edges interpolated, because a flat
* stretch near 0 dB can take more phase than the crossing itself shows.
foreach loop dm cm
  let db_now = db_{$loop}
  let ph_now = ph_{$loop}
  let near = 1000
  let index = 1
  while index < length(db_now)
    let db_low = db_now[index - 1]
    let db_high = db_now[index]
    foreach level -3 3
      if (db_low - $level)*(db_high - $level) < 0
        let share = (db_low - $level)/(db_low - db_high)
        let edge = 180 + ph_now[index - 1] + share*(ph_now[index] - ph_now[index - 1])
        if edge < near
          let near = edge
        end
      end
    end
    if abs(db_high) <= 3 & 180 + ph_now[index] < near
      let near = 180 + ph_now[index]
    end
    let index = index + 1
  end
  let near_{$loop} = near
end

meas ac dc_dm find db_dm at=100
meas ac dc_cm find db_cm at=100
let phase_margin_deg = pm_dm
if pm_cm < pm_dm
  let phase_margin_deg = pm_cm
end
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
let fc_dm_mhz = fc_dm/1e6
let fc_cm_mhz = fc_cm/1e6
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
if near_dm < 1000
  let pm_near_dm_deg = near_dm
  echo "pm_near_dm_deg = $&pm_near_dm_deg"
end
if near_cm < 1000
  let pm_near_cm_deg = near_cm
  echo "pm_near_cm_deg = $&pm_near_cm_deg"
end
if near_dm < 1000 & near_cm < 1000
  let phase_margin_near_deg = near_dm
  if near_cm < near_dm
    let phase_margin_near_deg = near_cm
  end
  echo "phase_margin_near_deg = $&phase_margin_near_deg"
end
wrdata loop.dat db_dm ph_dm
.endc
.end
