misdet supply, switched domain: logic_if and the routed controller as the kit's cells on vdd_ctrl, clock running
.include $ROOT/spice/misdet.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/flow/misdet_ctrl.spice

* In power-down (active=0) pd is high throughout and vdd_ctrl starts at 0 V, so the header has the
* full supply across it, an upper bound of the domain's steady state; the keeper starts holding the
* mode kept. Active (active=1) starts with rst_n low, releases it at 20 ns and lets the controller
* wake, load mode 0 and decide with both comparators low; its current is taken over the two cycles
* up to the first decision.
.param kept=7 active=0
.csparam active={active}

* SUPPLIES
vlogic vdd_logic 0 {vdd}
vdrv drv 0 {vdd}

* CLOCK
* 4 MHz with 2 ns edges behind 1 kohm, squared by an inverter on the drivers' supply
vclk clk_src 0 pulse({vdd} 0 100n 2n 2n 123n 250n)
rclk clk_src clk_gate 1k
xclkp clk clk_gate drv drv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xclkn clk clk_gate 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xcwclk clk 0 cparasitic C=5f

* CONTROLS
vpd pd_src 0 {vdd * (1 - active)}
rpd pd_src pd 1k
vrst rst_src 0 pwl(0 {vdd * (1 - active)} 20n {vdd * (1 - active)} 22n {vdd})
rrst rst_src rst_n 1k
vlo lo_src 0 0
rlo lo_src lo_comp 1k
vhi hi_src 0 0
rhi hi_src hi_comp 1k

* LOGIC_IF AND THE ROUTED CONTROLLER
* vmeas carries the cells' current, which the header feeds.
xlogic vdd_logic 0 vdd_ctrl pd rst_n clk clk_ctrl sleep mode0 mode1 mode2 ready
+ mode_kept0 mode_kept1 mode_kept2 pd_i pd_b_i sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 lo_comp hi_comp lo hi logic_if
vmeas vdd_ctrl cells_supply 0
xctrl clk_ctrl sleep lo hi mode_kept2 mode_kept1 mode_kept0 mode2 mode1 mode0 ready valid over under
+ cells_supply 0 misdet_ctrl
cvalid valid 0 5f
cover over 0 5f
cunder under 0 5f
.ic v(vdd_ctrl)=0 v(cells_supply)=0
+ v(xlogic.xkeep2.x)={vdd * (1 - floor(kept / 4))}
+ v(xlogic.xkeep1.x)={vdd * (1 - floor(kept / 2) + 2 * floor(kept / 4))}
+ v(xlogic.xkeep0.x)={vdd * (1 - kept + 2 * floor(kept / 2))}

* The 1,770 transistors of the routed cells need KLU, and a tighter tolerance in the active run: with
* the corner's reltol of 1e-3 that run stops with a step too small at the clock's first falling edge
* after the controller wakes.
.options klu reltol=1e-4 abstol=1e-13

.control
set num_threads=1
save i(vlogic) i(vmeas) v(vdd_logic) v(vdd_ctrl) v(sleep) v(mode_kept2) v(mode_kept1) v(mode_kept0) v(valid)
+ @n.xlogic.xmh.nsg13_hv_pmos[ids]
if active = 0
  tran 100p 1000n 0 2n
  meas tran ilogic avg i(vlogic) from=800n to=1000n
  meas tran icells avg i(vmeas) from=800n to=1000n
  meas tran iheader avg @n.xlogic.xmh.nsg13_hv_pmos[ids] from=800n to=1000n
  meas tran vctrl find v(vdd_ctrl) at=1000n
  meas tran kept2 find v(mode_kept2) at=900n
  meas tran kept1 find v(mode_kept1) at=900n
  meas tran kept0 find v(mode_kept0) at=900n
  let domain_na = -ilogic * 1e9
  let cells_na = icells * 1e9
  let header_na = abs(iheader) * 1e9
  let vdd_ctrl_mv = vctrl * 1e3
  let kept_read = 4 * (kept2 gt 0.6) + 2 * (kept1 gt 0.6) + (kept0 gt 0.6)
  echo "domain_na = $&domain_na"
  echo "cells_na = $&cells_na"
  echo "header_na = $&header_na"
  echo "vdd_ctrl_mv = $&vdd_ctrl_mv"
  echo "kept_read = $&kept_read"
else
  tran 100p 1700n 0 0.25n
  meas tran ilogic avg i(vlogic) from=1200n to=1700n
  meas tran vsupply find v(vdd_logic) at=1200n
  meas tran vctrl_low min v(vdd_ctrl) from=1200n to=1700n
  let up_level = 0.95 * vsupply
  let half_level = 0.5 * vsupply
  meas tran up_at when v(vdd_ctrl)=$&up_level rise=1
  meas tran sleep_at when v(sleep)=$&half_level fall=1
  meas tran valid_at when v(valid)=$&half_level rise=1
  let domain_active_uw = -ilogic * vsupply * 1e6
  let drop_mv = (vsupply - vctrl_low) * 1e3
  let ramp_ns = (up_at - 21n) * 1e9
  let sleep_ns = (sleep_at - 21n) * 1e9
  let first_valid_ns = (valid_at - 21n) * 1e9
  echo "domain_active_uw = $&domain_active_uw"
  echo "vdd_ctrl_drop_mv = $&drop_mv"
  echo "ramp_ns = $&ramp_ns"
  echo "sleep_ns = $&sleep_ns"
  echo "first_valid_ns = $&first_valid_ns"
end
.endc
.end
