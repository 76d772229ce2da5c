* tune_dac load current over all 64 codes
* corner tt, or mos_ss, cap_wcs, 0 C and 1.08 V for slow_cold, or mos_ff, cap_bcs, 70 C and 1.32 V for fast_hot
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2
.option num_threads=1

.include ../../build/netlist/tune_dac.spice

vdd vdd 0 {vsupply}

* bp_ref made as in the bias block, five units on 5 nA
iref bp_ref 0 5n
xref bp_ref bp_ref vdd vdd sg13_lv_pmos w=5u l=10u ng=5 m=1

vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 0
vsettle settle 0 0

xdac bp_ref code5 code4 code3 code2 code1 code0 settle bp_t vdd 0 tune_dac

* core load of 20 unit-T fingers with drains at 0.45 V
xload load_drain bp_t vdd vdd sg13_lv_pmos w=10u l=20u ng=20 m=1
vload load_drain 0 0.45

.control
op
let supply_now = v(vdd)
set supply = "$&supply_now"
destroy $curplot

setplot new
set results = $curplot
let load = vector(64)
let drop = vector(64)
let gate = vector(64)

* alter, not alterparam, so that a mismatch draw stays fixed over the sweep
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let level0 = (floor($code/1) - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level3 = (floor($code/8) - 2*floor($code/16))*$supply
  let level4 = (floor($code/16) - 2*floor($code/32))*$supply
  let level5 = (floor($code/32) - 2*floor($code/64))*$supply
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  alter vc5 dc = $&level5
  op
  let load_now = i(vload)
  let drop_now = v(bp_t) - v(xdac.bp_diode)
  let gate_now = @n.xload.nsg13_lv_pmos[igs] + @n.xload.nsg13_lv_pmos[igd] + @n.xload.nsg13_lv_pmos[igb]

  * off-branch leakage is what reaches the sum beyond the base branch at code 0
  if $code = 0
    let leak_now = @n.xdac.xmnt.nsg13_lv_nmos[ids] - @n.xdac.xmsb.nsg13_lv_pmos[ids]
    set leak = "$&leak_now"
  end
  if $code = 1
    let unit_now = @n.xdac.xmu0.nsg13_lv_pmos[ids]
    set unit = "$&unit_now"
  end
  * DAC supply current without the reference and the load
  if $code = 7
    let supply_code7 = -i(vdd) - i(vload) - 5n
    set supply7 = "$&supply_code7"
  end

  let {$results}.load[$code] = load_now
  let {$results}.drop[$code] = drop_now
  let {$results}.gate[$code] = gate_now
  destroy $curplot
  setplot $results
end

* figures
let step = load[1,63] - load[0,62]
let min_step = vecmin(step)
let step_31_32 = load[32] - load[31]
let load_0 = load[0]
let load_7 = load[7]
let load_63 = load[63]
let ratio = load_63/load_0
let mean_step = (load_63 - load_0)/63
let min_step_rel = min_step/mean_step
let monotonic = min_step gt 0
let drop_max = vecmax(drop)
let drop_min = vecmin(drop)
let gate_0 = gate[0]
let gate_7 = gate[7]
let gate_63 = gate[63]
let leak_code0 = $leak
let unit_current = $unit
let leak_per_unit = leak_code0/unit_current
let dac_supply_code7 = $supply7
echo "load_0 $&load_0"
echo "load_7 $&load_7"
echo "load_63 $&load_63"
echo "ratio $&ratio"
echo "min_step $&min_step"
echo "min_step_rel $&min_step_rel"
echo "step_31_32 $&step_31_32"
echo "monotonic $&monotonic"
echo "leak_code0 $&leak_code0"
echo "unit_current $&unit_current"
echo "leak_per_unit $&leak_per_unit"
echo "drop_max $&drop_max"
echo "drop_min $&drop_min"
echo "load_gate_0 $&gate_0"
echo "load_gate_7 $&gate_7"
echo "load_gate_63 $&gate_63"
echo "dac_supply_code7 $&dac_supply_code7"
.endc
.end
