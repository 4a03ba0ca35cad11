bootstrap_stress: terminal voltages of every bootstrap device, 1.2 Vppd input
* ------------------------------------------------------------------------------
* bootstrap_stress.sp : largest device voltages of the bootstrap
* ------------------------------------------------------------------------------

* ==============================================================================
* Supply and stimulus
* ==============================================================================

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vground vss 0 0

* 1.2 Vppd differential is 0.25 V to 0.85 V on this side
vinput vin_src 0 SIN(0.55 0.3 19.375meg)
rsource vin_src vin 50
venable en_src 0 PULSE(0 {vdd} 10n 50p 50p 6.2n 25n)
renable en_src en 100

* ==============================================================================
* Switch and sampling capacitor
* ==============================================================================

xdut vin vout en vdd vss bootstrap
xsample vout vss cap_cmim w=28.2u l=28.2u m=1

* ==============================================================================
* Run and figures
* ==============================================================================

.save v(vin) v(vout) v(en) v(vdd) v(vss) v(xdut.g) v(xdut.t) v(xdut.bt) v(xdut.xn)
+ v(xdut.gm) v(xdut.enb)

.control
tran 5p 260n 0 5p

* every device of the bootstrap cell as name, drain, gate, source
set table = ( msw vin xdut.g vout mpre vin en xdut.bt min vin xdut.g xdut.bt mchg xdut.t xdut.g vdd )
set table = ( $table mtop xdut.g xdut.xn xdut.t mxp xdut.xn xdut.g xdut.t )
set table = ( $table mxen xdut.xn en xdut.bt mxg xdut.xn xdut.g xdut.bt )
set table = ( $table mxo xdut.xn en vdd mgc xdut.g vdd xdut.gm )
set table = ( $table mgd xdut.gm xdut.enb vss mbot xdut.bt xdut.enb vss )
set table = ( $table menp xdut.enb en vdd menn xdut.enb en vss )
let devices = $#table / 4

let vgs_max = 0
let vgd_max = 0
let vds_max = 0
set vgs_device = none
set vgd_device = none
set vds_device = none
let k = 0
while k < devices
  let slot = 4 * k + 1
  set device = $table[$&slot]
  let slot = slot + 1
  set drain = $table[$&slot]
  let slot = slot + 1
  set gate = $table[$&slot]
  let slot = slot + 1
  set source = $table[$&slot]
  let vgs = vecmax(abs(v($gate) - v($source)))
  let vgd = vecmax(abs(v($gate) - v($drain)))
  let vds = vecmax(abs(v($drain) - v($source)))
  if vgs > vgs_max
    let vgs_max = vgs
    set vgs_device = $device
  end
  if vgd > vgd_max
    let vgd_max = vgd
    set vgd_device = $device
  end
  if vds > vds_max
    let vds_max = vds
    set vds_device = $device
  end
  let k = k + 1
end

echo stress_vgs_max_v = $&vgs_max
echo stress_vgd_max_v = $&vgd_max
echo stress_vds_max_v = $&vds_max
echo largest vgs in $vgs_device, vgd in $vgd_device, vds in $vds_device
.endc

.end
