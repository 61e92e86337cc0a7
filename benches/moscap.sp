* brisktank moscap: sg13_lv_nmos capacitor forms for the tail's gate filter, gate at vgate, channel and bulk on vss
* corner.inc, written beside the run, holds the corner's .lib lines, vdd, vgate and .temp.
.include corner.inc

* FORMS
* One 20 um finger of each channel length, the quasi-static model for capacitance and gate current
* and the kit's non-quasi-static form (rfmode=1) for the channel's series resistance.
vgate5 g5 0 {vgate} ac 1
XM5 0 g5 0 0 sg13_lv_nmos w=20u l=5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
vgate2 g2 0 {vgate} ac 1
XM2 0 g2 0 0 sg13_lv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
vgate1 g1 0 {vgate} ac 1
XM1 0 g1 0 0 sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
vnqs5 n5 0 {vgate} ac 1
XN5 0 n5 0 0 sg13_lv_nmos w=20u l=5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u rfmode=1
vnqs2 n2 0 {vgate} ac 1
XN2 0 n2 0 0 sg13_lv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u rfmode=1
vnqs1 n1 0 {vgate} ac 1
XN1 0 n1 0 0 sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u rfmode=1

* The series resistance is read at 10 MHz, where the gate current's conductance no longer shows, and is given
* for 350 pF of such fingers in parallel.
.control
op
let leak5 = -i(vgate5) / 100
let leak2 = -i(vgate2) / 40
let leak1 = -i(vgate1) / 20
ac lin 1 10meg 10meg
let cap5 = imag(-i(vgate5)) / (2 * pi * 10e6)
let cap2 = imag(-i(vgate2)) / (2 * pi * 10e6)
let cap1 = imag(-i(vgate1)) / (2 * pi * 10e6)
let series5 = real(-1 / i(vnqs5)) * cap5 / 350e-12
let series2 = real(-1 / i(vnqs2)) * cap2 / 350e-12
let series1 = real(-1 / i(vnqs1)) * cap1 / 350e-12
foreach length 5 2 1
  let density = cap{$length} / (20e-12 * $length) * 1e3
  let leak = op1.leak{$length} * 1e12
  let ratio = op1.leak{$length} * 20 * $length / cap{$length}
  let series = series{$length}
  echo "density_ff_um2_l$length = $&density"
  echo "leak_pa_um2_l$length = $&leak"
  echo "leak_over_cap_v_s_l$length = $&ratio"
  echo "series_ohm_l$length = $&series"
end
.endc
.end
