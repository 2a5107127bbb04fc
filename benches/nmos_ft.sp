One 5 um finger of the kit's NMOS at the high and low band's current density, VDS 0.4 V as M1_hb at the slow corners

* DEVICE
Vgate gate 0 dc 0.6 ac 1
Vdrain drain 0 dc 0.4
Vsource source 0 dc 0
xm1 drain gate source 0 sg13_lv_nmos w=5u l=0.13u ng=1

.option method=gear reltol=1e-4
.control
set num_threads=1

* GATE VOLTAGE AT EACH DENSITY
dc Vgate 0.3 0.9 1m
let id = -i(Vdrain)
meas dc vgs_hb_v when id=150e-6
meas dc vgs_lb_v when id=75e-6

* FIGURES AT EACH DENSITY
* The drain current at 100 MHz is gm to within 0.1 %, and the gate drive sees Cgg alone.
set vgs_hb = "$&vgs_hb_v"
set vgs_lb = "$&vgs_lb_v"
set band_index = 0
foreach band hb lb
  if $band_index = 0
    alter Vgate dc = $vgs_hb
  else
    alter Vgate dc = $vgs_lb
  end
  set band_index = 1
  op
  let id_op = -i(Vdrain)
  set id_a = "$&id_op"
  ac lin 1 1e8 1e8
  let gm = real(-i(Vdrain))
  let cgg = abs(imag(i(Vgate))) / (2 * pi * 1e8)
  let cgs = abs(imag(i(Vsource))) / (2 * pi * 1e8)
  let ft_ghz = gm / (2 * pi * cgg) / 1e9
  let gm_id = gm / $id_a
  let cgg_ff_per_um = cgg * 1e15 / 5
  let cgs_ff_per_um = cgs * 1e15 / 5
  echo "ft_{$band}_ghz = $&ft_ghz"
  echo "gm_id_{$band} = $&gm_id"
  echo "cgg_{$band}_ff_per_um = $&cgg_ff_per_um"
  echo "cgs_{$band}_ff_per_um = $&cgs_ff_per_um"
end
.endc
.end
