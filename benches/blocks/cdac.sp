* Arran capacitor array bit weights, top-plate load and plate loads

* array with every plate and the top plate on its own source
xdac top p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt avss arran_cdac
vtop top 0 dc 0 ac 0
vp9 p9 0 dc 0 ac 0
vp8 p8 0 dc 0 ac 0
vp7 p7 0 dc 0 ac 0
vp6 p6 0 dc 0 ac 0
vp5 p5 0 dc 0 ac 0
vp4 p4 0 dc 0 ac 0
vp3 p3 0 dc 0 ac 0
vp2 p2 0 dc 0 ac 0
vp1 p1 0 dc 0 ac 0
vp0 p0 0 dc 0 ac 0
vpt pt 0 dc 0 ac 0
vavss avss 0 dc 0

* one kit unit as the ideal reference
xunit unit 0 cap_cmim w=1.14u l=1.15u
vunit unit 0 dc 0 ac 1

.control
set num_threads=1
let omega = 2*pi*1e6

* measure the kit unit alone
ac lin 1 1meg 1meg
let unit = mag(i(vunit))/omega
set unit = "$&unit"
alter vunit ac = 0

* drive one plate at a time with top held at AC ground
foreach plate p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt
  alter v$plate ac = 1
  ac lin 1 1meg 1meg
  let weight = mag(i(vtop))/omega
  let other = mag(i(v$plate))/omega - weight
  set weight_$plate = "$&weight"
  set other_$plate = "$&other"
  alter v$plate ac = 0
end

* drive the top plate with every plate grounded
alter vtop ac = 1
ac lin 1 1meg 1meg
let ctop = mag(i(vtop))/omega

* collect the weights, the units of each plate and their loads
let unit = $unit
let weight = vector(11)
let other = vector(11)
let units = vector(11)
let weight[0] = $weight_p0
let weight[1] = $weight_p1
let weight[2] = $weight_p2
let weight[3] = $weight_p3
let weight[4] = $weight_p4
let weight[5] = $weight_p5
let weight[6] = $weight_p6
let weight[7] = $weight_p7
let weight[8] = $weight_p8
let weight[9] = $weight_p9
let weight[10] = $weight_pt
let other[0] = $other_p0
let other[1] = $other_p1
let other[2] = $other_p2
let other[3] = $other_p3
let other[4] = $other_p4
let other[5] = $other_p5
let other[6] = $other_p6
let other[7] = $other_p7
let other[8] = $other_p8
let other[9] = $other_p9
let other[10] = $other_pt
let units = 2^vector(11)
let units[10] = 1

* fit one gain to the binary weights in units of the mean unit
let total = mean(weight)*length(weight)
let lsb = total/(mean(units)*length(units))
let w = weight/lsb
let bits = vector(10)
let ideal = 2^bits
let wbits = w[0,9]
let gain = mean(wbits*ideal)/mean(ideal*ideal)
let error = wbits - gain*ideal
let weight_error_lsb = vecmax(abs(error))
let per_unit = other/units*1e15
let plate_other_ff_per_unit = vecmax(per_unit)
let plate_other_ff_per_array_unit = mean(other)/mean(units)*1e15
let top_added_ff = (ctop - 1024*unit)*1e15
let top_plates_added_ff = (total - 1024*unit)*1e15
let top_ground_ff = (ctop - total)*1e15
let unit_ff = unit*1e15
let lsb_ff = lsb*1e15

* report each plate, then the figures
echo "unit_ff = $&unit_ff"
echo "lsb_ff = $&lsb_ff"
echo "gain = $&gain"
let k = 0
foreach plate p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 pt
  let wk = w[k]
  let ok = per_unit[k]
  echo "weight_$plate = $&wk"
  echo "other_ff_per_unit_$plate = $&ok"
  if k < 10
    let ek = error[k]
    echo "error_lsb_$plate = $&ek"
  end
  let k = k + 1
end
echo "top_plates_added_ff = $&top_plates_added_ff"
echo "top_ground_ff = $&top_ground_ff"
echo "top_added_ff = $&top_added_ff"
echo "plate_other_ff_per_unit = $&plate_other_ff_per_unit"
echo "plate_other_ff_per_array_unit = $&plate_other_ff_per_array_unit"
echo "weight_error_lsb = $&weight_error_lsb"
.endc
.end
