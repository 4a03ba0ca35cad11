* loop.sp : hold-phase loop gain and phase margin, one channel

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

.param dm_target=0

* ------------------------------------------------------------------------------
* One channel in hold, with its loop breaks
* ------------------------------------------------------------------------------

* Four copies share the operating point and each takes one excitation, so that
* one AC run gives both halves of the double injection for both loops. Each
* copy has its own supply and VCM source, so no excitation leaks into another.
.subckt hold params: vi_dm=0 ii_dm=0 vi_cm=0 ii_cm=0
vsup vsup 0 {vdd}
rsup vsup vdd 1
vvcm vcmsrc 0 0.55
rvcm vcmsrc vcm 100
ven en 0 {vdd}
vph ph 0 {vdd}
vpr pr 0 0
vrst rst 0 0

xbias en vbp vbpc vbn vbnc vcmi vdd 0 bias

* ------------------------------------------------------------------------------
* OTA and CMFB in hold
* ------------------------------------------------------------------------------

xota gp gn outp outn ctrl_ota vbp vbpc vbn vbnc vdd 0 ota
xcmfb outp outn vcm vbn ctrl_cmfb pr ph rst vdd 0 cmfb

* ------------------------------------------------------------------------------
* Hold feedback network, per side
* ------------------------------------------------------------------------------

* OUTP returns to the INN side (node an) and OUTN to the INP side (node ap).
* The flip-around switch is the bootstrapped NMOS of the sampling core, modelled
* here by the bare device with its gate held by a bench source at its source
* voltage plus vdd, as the bootstrap holds it.
xswp outp gswp fap 0 sg13_lv_nmos w=48u l=0.13u ng=8 m=1
egswp gswp 0 value={v(fap)+vdd}
xswn outn gswn fan 0 sg13_lv_nmos w=48u l=0.13u ng=8 m=1
egswn gswn 0 value={v(fan)+vdd}

* Cs as four 0.3 pF units per side, top plate on the OTA input node
xcsp1 an fap cap_cmim w=14.08u l=14.08u m=1
xcsp2 an fap cap_cmim w=14.08u l=14.08u m=1
xcsp3 an fap cap_cmim w=14.08u l=14.08u m=1
xcsp4 an fap cap_cmim w=14.08u l=14.08u m=1
xcsn1 ap fan cap_cmim w=14.08u l=14.08u m=1
xcsn2 ap fan cap_cmim w=14.08u l=14.08u m=1
xcsn3 ap fan cap_cmim w=14.08u l=14.08u m=1
xcsn4 ap fan cap_cmim w=14.08u l=14.08u m=1

* input-node parasitic beside the OTA gate: bottom-plate switch, wiring
xcpp ap 0 cparasitic C=100f
xcpn an 0 cparasitic C=100f

* output cap of the macro and the next stage
xcop outp 0 cap_cmim w=14.08u l=14.08u m=1
xcon outn 0 cap_cmim w=14.08u l=14.08u m=1
xclp outp 0 cap_cmim w=18.2u l=18.2u m=1
xcln outn 0 cap_cmim w=18.2u l=18.2u m=1

* ------------------------------------------------------------------------------
* Loop breaks (double injection)
* ------------------------------------------------------------------------------

* Differential loop, broken at both OTA gates
vidp gp ap dc 0 ac {vi_dm}
vidn gn an dc 0 ac {-vi_dm}
iidp 0 ap dc 0 ac {ii_dm}
iidn 0 an dc 0 ac {-ii_dm}

* Common-mode loop, broken at VCTRL
vic ctrl_ota ctrl_cmfb dc 0 ac {vi_cm}
iic 0 ctrl_cmfb dc 0 ac {ii_cm}

* Operating point
* ------------------------------------------------------------------------------

* The hold state keeps its charge on floating nodes, so the operating point is
* set by bench servos through 1 GH chokes that are open at every analysed
* frequency: the input common mode at VCMI, the output common mode at VCM and
* the differential output at dm_target.
edmp sdp 0 value={v(vcmi)+0.1*(dm_target-v(outp)+v(outn))}
edmn sdn 0 value={v(vcmi)-0.1*(dm_target-v(outp)+v(outn))}
lsp sdp ap 1e9
lsn sdn an 1e9
ecm scm 0 value={min(max(v(vbn)+20*((v(outp)+v(outn))/2-0.55),0),vdd)}
lcm scm ctrl_cmfb 1e9
.ends

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------

xdmv hold vi_dm=0.5
xdmi hold ii_dm=0.5
xcmv hold vi_cm=1
xcmi hold ii_cm=1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set dm_pm = 1000
set cm_pm = 1000
set dm_ugf = 1e12
set level = 0

foreach target -0.5 0 0.5
  let level_next = $level + 1
  set level = "$&level_next"
  alterparam dm_target = $target
  reset
  op
  let outp_x = v(xdmv.outp)
  let outn_x = v(xdmv.outn)
  print outp_x outn_x
  ac dec 20 1e4 1e10

  * differential loop, double injection
  let dm_tv = -(v(xdmv.ap)-v(xdmv.an))/(v(xdmv.gp)-v(xdmv.gn))
  let if_dm = -(i(v.xdmi.vidp)-i(v.xdmi.vidn))
  let dm_ti = (1 - if_dm)/if_dm
  let dm_t = (dm_tv*dm_ti - 1)/(dm_tv + dm_ti + 2)
  let dm_db = db(dm_t)
  let dm_ph = 180/pi*cph(dm_t)
  let ugf_x = -1
  let ph_x = 0
  meas ac ugf_x when dm_db=0 fall=1
  meas ac ph_x find dm_ph when dm_db=0 fall=1
  meas ac g0_x find dm_db at=1e4
  let pm_x = 180 + ph_x
  if ugf_x < 0
    let pm_x = -180
  end
  print g0_x ugf_x pm_x
  set gain$level = "$&g0_x"
  if pm_x < $dm_pm
    set dm_pm = "$&pm_x"
  end
  if ugf_x < $dm_ugf
    set dm_ugf = "$&ugf_x"
  end

  * common-mode loop, double injection
  let cm_tv = -v(xcmv.ctrl_cmfb)/v(xcmv.ctrl_ota)
  let if_cm = -i(v.xcmi.vic)
  let cm_ti = (1 - if_cm)/if_cm
  let cm_t = (cm_tv*cm_ti - 1)/(cm_tv + cm_ti + 2)
  let cm_db = db(cm_t)
  let cm_ph = 180/pi*cph(cm_t)
  let cugf_x = -1
  let cph_x = 0
  meas ac cugf_x when cm_db=0 fall=1
  meas ac cph_x find cm_ph when cm_db=0 fall=1
  meas ac cg0_x find cm_db at=1e4
  let cpm_x = 180 + cph_x
  if cugf_x < 0
    let cpm_x = -180
  end
  print cg0_x cugf_x cpm_x
  if cpm_x < $cm_pm
    set cm_pm = "$&cpm_x"
  end
end

let dm_phase_margin_deg = $dm_pm
let cm_phase_margin_deg = $cm_pm
let loop_gain_030_db = $gain1
let loop_gain_055_db = $gain2
let loop_gain_080_db = $gain3
let dm_ugf_mhz = $dm_ugf / 1e6
print dm_phase_margin_deg cm_phase_margin_deg loop_gain_030_db loop_gain_055_db loop_gain_080_db dm_ugf_mhz
.endc
.end
