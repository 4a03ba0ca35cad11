core_skew: CLK to boosted-gate fall delays of the sampling core
* ------------------------------------------------------------------------------
* core_skew.sp : inter-channel skew of the sampling core
* ------------------------------------------------------------------------------

.param vcm=0.55 tclk=12.5n

* ==============================================================================
* Supply, references and clocks
* ==============================================================================

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vground vss 0 0

vvcmi vcmi_src 0 0.3
rvcmi vcmi_src vcmi 100

* CLK rises at 1 ns + k 12.5 ns, the selects move 150 ps later as from the divider
vclock clk_src 0 PULSE(0 {vdd} 1n 50p 50p {tclk/2-50p} {tclk})
rclock clk_src clk 50
vselect_a sela_src 0 PULSE({vdd} 0 1.15n 100p 100p {tclk-100p} {2*tclk})
rselect_a sela_src sela 200
vselect_b selb_src 0 PULSE(0 {vdd} 1.15n 100p 100p {tclk-100p} {2*tclk})
rselect_b selb_src selb 200

* ==============================================================================
* Core, with its switches idle and its nodes held near their levels
* ==============================================================================

* every bootstrapped switch off, so only the bottom-plate path moves
vphase phase 0 0
vinp inp_src 0 {vcm}
rinp inp_src inp 50
vinn inn_src 0 {vcm}
rinn inn_src inn 50

xcore inp inn vcmi clk sela selb pba pbb phase phase phase phase phase phase
+ xap xan xbp xbn outap outan outbp outbn vdd vss ga gb sampling_core

* OTA outputs and inputs held at their operating levels
vout out_src 0 {vcm}
routap out_src outap 1k
routan out_src outan 1k
routbp out_src outbp 1k
routbn out_src outbn 1k
rxap vcmi xap 1meg
rxan vcmi xan 1meg
rxbp vcmi xbp 1meg
rxbn vcmi xbn 1meg

* the clockgen input on each PB
xinput_a pba vss cparasitic C=5f
xinput_b pbb vss cparasitic C=5f

* ==============================================================================
* Run and figures
* ==============================================================================

.save v(clk) v(ga) v(gb)

.control
* 5 ps largest step: against 1 ps the skew moved by at most 0.01 ps at typical,
* and the PBA detour still reads 5.0 to 9.5 ps
tran 5p 67n 0 5p
let clk_50 = 0.5 * vecmax(v(clk))
let ga_50 = 0.5 * vecmax(v(ga))
let gb_50 = 0.5 * vecmax(v(gb))

* The sampling instant is the fall of each channel's boosted gate, through half
* of its own high level. Channel A samples at the CLK rises 1, 3 and 5, channel
* B at 2 and 4. Channel A's first fall is left out because its boost capacitor
* has not yet reached its steady charge, which made that fall 0.7 ps early.
let sum_a = 0
let sum_b = 0
let failed = 0
foreach edge 2 3 4 5
  let start = $edge * 12.5n - 4n
  let edge_time = -1
  let fall_time = -1
  meas tran edge_time when v(clk)=$&clk_50 rise=1 from=$&start
  if $edge % 2 = 1
    meas tran fall_time when v(ga)=$&ga_50 fall=1 from=$&start
  else
    meas tran fall_time when v(gb)=$&gb_50 fall=1 from=$&start
  end
  if edge_time > start & fall_time > edge_time & fall_time < edge_time + 1n
    if $edge % 2 = 1
      let sum_a = sum_a + fall_time - edge_time
    else
      let sum_b = sum_b + fall_time - edge_time
    end
  else
    let failed = 1
    echo error: no gate fall at CLK rise $edge
  end
end

if failed = 0
  let delay_a = sum_a / 2 * 1e12
  let delay_b = sum_b / 2 * 1e12
  let skew = abs(delay_a - delay_b)
  echo delay_a_ps = $&delay_a
  echo delay_b_ps = $&delay_b
  echo skew_ps = $&skew
end
.endc

.end
