* tune_dac bp_t filter: corner and resistor noise with settle low
* corner tt, or mos_ss, cap_wcs, 0 C and 1.08 V for slow_cold, or mos_ff, cap_bcs, 70 C and 1.32 V for fast_hot
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2
.option num_threads=1

.include ../../build/netlist/tune_dac.spice

vdd vdd 0 {vsupply}

* bp_ref made as in the bias block, with a small AC part on the reference
iref bp_ref 0 dc 5n ac 0.05n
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

* load current as a voltage for .noise (1 V per A)
hsense sense 0 vload 1

.control
op
let supply_now = v(vdd)
set supply = "$&supply_now"

* noise at code 7, the resistor against the load channel noise
alter vc0 dc = $supply
alter vc1 dc = $supply
alter vc2 dc = $supply
alter vc3 dc = 0
alter vc4 dc = 0
alter vc5 dc = 0
noise v(sense) iref dec 5 100 10k 1
setplot noise1
let resistor = onoise_n.xdac.xmpf.nsg13_lv_pmos
let load_channel = onoise_n.xload.nsg13_lv_pmos_idid
let total = onoise_spectrum
let ratio = resistor/load_channel
let resistor_1k = resistor[5]
let load_channel_1k = load_channel[5]
let total_1k = total[5]
let ratio_1k = ratio[5]
let frequency_1k = frequency[5]
echo "noise_frequency $&frequency_1k"
echo "noise_resistor $&resistor_1k"
echo "noise_load_channel $&load_channel_1k"
echo "noise_total $&total_1k"
echo "noise_ratio $&ratio_1k"
setplot op1

* filter corner from bp_diode to bp_t at codes 0, 7 and 63
foreach code 0 7 63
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
  ac dec 40 1 100k
  let filter_db = db(v(bp_t)/v(xdac.bp_diode))
  meas ac corner_hz when filter_db=-3.0103
  echo "corner_hz_code$code $&corner_hz"
end

.endc
.end
