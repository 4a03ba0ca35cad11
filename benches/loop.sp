* loop.sp : hold-phase loop gain and phase margin, one channel

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

.param dm_target=0
.param vi_dm=0 ii_dm=0 vi_cm=0 ii_cm=0

* The hold state leaves CMFB booster wells and gates with no DC path, and the
* Newton operating point fails without one. 1e12 ohm is four decades above any
* node impedance at the lowest analysed frequency.
.option rshunt=1e12

* The sparse solver loses the operating point of the hold loop at fast, while a
* transient from rest settles at the same state and KLU finds it. KLU gives
* the same figures as the sparse solver at typical, to five digits.
.option klu

* ------------------------------------------------------------------------------
* One channel in hold, with its loop breaks
* ------------------------------------------------------------------------------

* One copy, run four times with one excitation each. Four copies in one
* operating point do not converge.
.subckt hold
vsup vsup 0 {vdd}
rsup vsup vdd 1
vvcm vcmsrc 0 0.55
rvcm vcmsrc vcm 100
ven en 0 {vdd}
vph ph 0 {vdd}
vpr pr 0 0
vrst rst 0 0

* one OTA on channel A's bias lines
xbias en vbp vbpc vbn vbnc vbns vbpb vbpcb vbnb vbncb vbnsb vcmi vdd 0 bias

* OTA and CMFB in hold
xota gp gn outp outn ctrl_ota vbp vbpc vbn vbnc vbns vdd 0 ota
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

* Every break has the positive side of its voltage source on the forward input
* and injects its current into the return side.

* differential loop, broken at both OTA gates
vidp gp ap dc 0 ac {vi_dm}
vidn gn an dc 0 ac {-vi_dm}
iidp 0 ap dc 0 ac {ii_dm}
iidn 0 an dc 0 ac {-ii_dm}

* common-mode loop, broken at VCTRL between the OTA sink gates and the CMFB
* sense capacitors, both capacitive
vic ctrl_ota ctrl_cmfb dc 0 ac {vi_cm}
iic 0 ctrl_cmfb dc 0 ac {ii_cm}

* ------------------------------------------------------------------------------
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
* Known-answer loop
* ------------------------------------------------------------------------------

* A transconductor into R and C, returned by a capacitive divider, broken like
* the CM loop between two capacitive nodes. Its loop gain is
* gm R (C1 / (C1 + C2 + Ca)) / (1 + j f / fp), with fp set by Cb and the
* divider seen from node b.
.subckt known params: vi=0 ii=0
gfw b 0 a 0 1m
rb b 0 1meg
cb b 0 1p
c1 b c 100f
c2 c 0 50f
ca a 0 150f
vinj a c dc 0 ac {vi}
iinj 0 c dc 0 ac {ii}
.ends

* The same loop two subcircuit levels down, broken by a 0 V source of its own
* and driven from the top level as the booster loops are.
.subckt knowninner
gfw b 0 a 0 1m
rb b 0 1meg
cb b 0 1p
c1 b c 100f
c2 c 0 50f
ca a 0 150f
vbrk a c 0
.ends
.subckt knownouter
xin knowninner
.ends

* ------------------------------------------------------------------------------
* Instances
* ------------------------------------------------------------------------------

xh hold
xkv known vi=1
xki known ii=1

* Each booster loop is broken at the 0 V source between the booster output and
* its cascode gate, inside the OTA. The bench sets that source's AC value and
* injects current into the booster output by the flattened node name.
iigp 0 xh.xota.gpb dc 0 ac 0
iign 0 xh.xota.gnb dc 0 ac 0
iihp 0 xh.xota.hpb dc 0 ac 0
iihn 0 xh.xota.hnb dc 0 ac 0
xkb knownouter
iikb 0 xkb.xin.c dc 0 ac 0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set failed = 0
set dm_pm = 1000
set cm_pm = 1000
set dm_ugf = 1e12
set bn_pm = 1000
set bp_pm = 1000
set bn_ugf = 1e12
set bp_ugf = 1e12
set level = 0

* known-answer loop behind a 0 V source two levels down, against its formula
op
alter @v.xkb.xin.vbrk[acmag] = 1
ac dec 20 1e4 1e10
set plot_kbv = $curplot
let ratio = -v(xkb.xin.c)/v(xkb.xin.a)
alter @v.xkb.xin.vbrk[acmag] = 0
alter @iikb[acmag] = 1
ac dec 20 1e4 1e10
let kb_if = -i(v.xkb.xin.vbrk)
alter @iikb[acmag] = 0
let kb_tv = {$plot_kbv}.ratio
let kb_ti = (1 - kb_if)/kb_if
let kb_t = (kb_tv*kb_ti - 1)/(kb_tv + kb_ti + 2)
let kb_div = 100f/(100f + 50f + 150f)
let kb_cb = 1p + 100f*(50f + 150f)/(100f + 50f + 150f)
let kb_fp = 1/(2*pi*1meg*kb_cb)
let kb_ref = 1000*kb_div/(1 + j(frequency/kb_fp))
let kb_err = vecmax(mag(kb_t/kb_ref - 1))
if kb_err > 1e-3
  echo "loop: known-answer loop behind the inner break off its formula by $&kb_err"
  set failed = 1
end

foreach target -0.5 0 0.5
  let level_next = $level + 1
  set level = "$&level_next"
  alterparam dm_target = $target

  * operating point
  alterparam vi_dm = 0
  alterparam ii_dm = 0
  alterparam vi_cm = 0
  alterparam ii_cm = 0
  reset
  op
  let outp_x = v(xh.outp)
  let outn_x = v(xh.outn)
  let cm_x = (v(xh.outp) + v(xh.outn))/2
  if abs(outp_x - outn_x - $target) > 0.02 or abs(cm_x - 0.55) > 0.02
    echo "loop: level $level: operating point off target"
    set failed = 1
  end
  echo "loop: level $level: outp $&outp_x V, outn $&outn_x V"

  * differential voltage injection
  alterparam vi_dm = 0.5
  reset
  ac dec 20 1e4 1e10
  set plot_dmv = $curplot
  let ratio = -(v(xh.ap)-v(xh.an))/(v(xh.gp)-v(xh.gn))

  * differential current injection
  alterparam vi_dm = 0
  alterparam ii_dm = 0.5
  reset
  ac dec 20 1e4 1e10
  set plot_dmi = $curplot
  let ratio = -(i(v.xh.vidp)-i(v.xh.vidn))

  * common-mode voltage injection
  alterparam ii_dm = 0
  alterparam vi_cm = 1
  reset
  ac dec 20 1e4 1e10
  set plot_cmv = $curplot
  let ratio = -v(xh.ctrl_cmfb)/v(xh.ctrl_ota)

  * common-mode current injection
  alterparam vi_cm = 0
  alterparam ii_cm = 1
  reset
  ac dec 20 1e4 1e10
  let ratio = -i(v.xh.vic)

  * known-answer loop, against its formula
  let k_tv = -v(xkv.c)/v(xkv.a)
  let k_if = -i(v.xki.vinj)
  let k_ti = (1 - k_if)/k_if
  let k_t = (k_tv*k_ti - 1)/(k_tv + k_ti + 2)
  let k_div = 100f/(100f + 50f + 150f)
  let k_cb = 1p + 100f*(50f + 150f)/(100f + 50f + 150f)
  let k_fp = 1/(2*pi*1meg*k_cb)
  let k_ref = 1000*k_div/(1 + j(frequency/k_fp))
  let k_err = vecmax(mag(k_t/k_ref - 1))
  if k_err > 1e-3
    echo "loop: known-answer loop off its formula by $&k_err"
    set failed = 1
  end

  * differential loop
  let dm_tv = {$plot_dmv}.ratio
  let dm_if = {$plot_dmi}.ratio
  let dm_ti = (1 - dm_if)/dm_if
  let dm_t = (dm_tv*dm_ti - 1)/(dm_tv + dm_ti + 2)
  let dm_db = db(dm_t)
  let dm_ph = 180/pi*cph(dm_t)
  let dm_g0 = dm_db[0]
  let dm_re0 = real(dm_t[0])
  if dm_re0 le 0 or dm_g0 le 0
    echo "loop: level $level: differential loop not negative feedback at 10 kHz"
    set failed = 1
  end
  let ugf_x = -1
  let ph_x = 1000
  meas ac ugf_x when dm_db=0 fall=1
  meas ac ph_x find dm_ph when dm_db=0 fall=1
  if ugf_x le 0 or ph_x ge 1000
    echo "loop: level $level: no unity-gain crossing of the differential loop"
    set failed = 1
  end
  let pm_x = 180 + ph_x
  set gain$level = "$&dm_g0"
  if pm_x < $dm_pm
    set dm_pm = "$&pm_x"
  end
  if ugf_x < $dm_ugf
    set dm_ugf = "$&ugf_x"
  end

  * common-mode loop
  let cm_tv = {$plot_cmv}.ratio
  let cm_if = ratio
  let cm_ti = (1 - cm_if)/cm_if
  let cm_t = (cm_tv*cm_ti - 1)/(cm_tv + cm_ti + 2)
  let cm_db = db(cm_t)
  let cm_ph = 180/pi*cph(cm_t)
  let cm_g0 = cm_db[0]
  let cm_re0 = real(cm_t[0])
  if cm_re0 le 0 or cm_g0 le 0
    echo "loop: level $level: common-mode loop not negative feedback at 10 kHz"
    set failed = 1
  end
  let cugf_x = -1
  let cph_x = 1000
  meas ac cugf_x when cm_db=0 fall=1
  meas ac cph_x find cm_ph when cm_db=0 fall=1
  if cugf_x le 0 or cph_x ge 1000
    echo "loop: level $level: no unity-gain crossing of the common-mode loop"
    set failed = 1
  end
  let cpm_x = 180 + cph_x
  if cpm_x < $cm_pm
    set cm_pm = "$&cpm_x"
  end

  let dm_ugf_x = ugf_x/1e6
  let cm_ugf_x = cugf_x/1e6
  echo "loop: level $level: dm $&dm_g0 dB, $&dm_ugf_x MHz, $&pm_x deg"
  echo "loop: level $level: cm $&cm_g0 dB, $&cm_ugf_x MHz, $&cpm_x deg"

  * booster loops, each broken between its output and its cascode gate
  alterparam ii_cm = 0
  reset
  foreach brk gp gn
    alter @v.xh.xota.v{$brk}[acmag] = 1
    ac dec 20 1e4 1e10
    set plot_bv = $curplot
    let ratio = -v(xh.xota.{$brk}b)/v(xh.xota.{$brk})
    let applied = vecmax(mag(v(xh.xota.{$brk}) - v(xh.xota.{$brk}b) - 1))
    if applied > 1e-6
      echo "loop: level $level: break $brk not driven"
      set failed = 1
    end
    alter @v.xh.xota.v{$brk}[acmag] = 0
    alter @ii{$brk}[acmag] = 1
    ac dec 20 1e4 1e10
    let ratio = -i(v.xh.xota.v{$brk})
    alter @ii{$brk}[acmag] = 0
    let b_tv = {$plot_bv}.ratio
    let b_if = ratio
    let b_ti = (1 - b_if)/b_if
    let b_t = (b_tv*b_ti - 1)/(b_tv + b_ti + 2)
    let b_db = db(b_t)
    let b_ph = 180/pi*cph(b_t)
    let b_g0 = b_db[0]
    let b_re0 = real(b_t[0])
    if b_re0 le 0 or b_g0 le 0
      echo "loop: level $level: booster loop $brk not negative feedback at 10 kHz"
      set failed = 1
    end
    let bugf_x = -1
    let bph_x = 1000
    meas ac bugf_x when b_db=0 fall=1
    meas ac bph_x find b_ph when b_db=0 fall=1
    if bugf_x le 0 or bph_x ge 1000
      echo "loop: level $level: no unity-gain crossing of booster loop $brk"
      set failed = 1
    end
    let bpm_x = 180 + bph_x
    let bugf_mhz_x = bugf_x/1e6
    echo "loop: level $level: booster $brk $&b_g0 dB, $&bugf_mhz_x MHz, $&bpm_x deg"
    if bpm_x < $bn_pm
      set bn_pm = "$&bpm_x"
    end
    if bugf_x < $bn_ugf
      set bn_ugf = "$&bugf_x"
    end
  end
  foreach brk hp hn
    alter @v.xh.xota.v{$brk}[acmag] = 1
    ac dec 20 1e4 1e10
    set plot_bv = $curplot
    let ratio = -v(xh.xota.{$brk}b)/v(xh.xota.{$brk})
    let applied = vecmax(mag(v(xh.xota.{$brk}) - v(xh.xota.{$brk}b) - 1))
    if applied > 1e-6
      echo "loop: level $level: break $brk not driven"
      set failed = 1
    end
    alter @v.xh.xota.v{$brk}[acmag] = 0
    alter @ii{$brk}[acmag] = 1
    ac dec 20 1e4 1e10
    let ratio = -i(v.xh.xota.v{$brk})
    alter @ii{$brk}[acmag] = 0
    let b_tv = {$plot_bv}.ratio
    let b_if = ratio
    let b_ti = (1 - b_if)/b_if
    let b_t = (b_tv*b_ti - 1)/(b_tv + b_ti + 2)
    let b_db = db(b_t)
    let b_ph = 180/pi*cph(b_t)
    let b_g0 = b_db[0]
    let b_re0 = real(b_t[0])
    if b_re0 le 0 or b_g0 le 0
      echo "loop: level $level: booster loop $brk not negative feedback at 10 kHz"
      set failed = 1
    end
    let bugf_x = -1
    let bph_x = 1000
    meas ac bugf_x when b_db=0 fall=1
    meas ac bph_x find b_ph when b_db=0 fall=1
    if bugf_x le 0 or bph_x ge 1000
      echo "loop: level $level: no unity-gain crossing of booster loop $brk"
      set failed = 1
    end
    let bpm_x = 180 + bph_x
    let bugf_mhz_x = bugf_x/1e6
    echo "loop: level $level: booster $brk $&b_g0 dB, $&bugf_mhz_x MHz, $&bpm_x deg"
    if bpm_x < $bp_pm
      set bp_pm = "$&bpm_x"
    end
    if bugf_x < $bp_ugf
      set bp_ugf = "$&bugf_x"
    end
  end
end

* A figure that could not be computed voids the run.
if $failed = 1
  echo "Error: loop: a figure could not be computed, none is printed"
else
  let dm_phase_margin_deg = $dm_pm
  let cm_phase_margin_deg = $cm_pm
  let loop_gain_030_db = $gain1
  let loop_gain_055_db = $gain2
  let loop_gain_080_db = $gain3
  let dm_ugf_mhz = $dm_ugf / 1e6
  let booster_n_phase_margin_deg = $bn_pm
  let booster_p_phase_margin_deg = $bp_pm
  let booster_n_ugf_mhz = $bn_ugf / 1e6
  let booster_p_ugf_mhz = $bp_ugf / 1e6
  print dm_phase_margin_deg cm_phase_margin_deg loop_gain_030_db loop_gain_055_db loop_gain_080_db dm_ugf_mhz
  print booster_n_phase_margin_deg booster_p_phase_margin_deg booster_n_ugf_mhz booster_p_ugf_mhz
end
.endc
.end
