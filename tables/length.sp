Saturation current against gate length, and its change for the kit's 2 nm length sigma
* corner.inc holds the corner's .lib, .temp and vdd. tables/sweep.sh writes it into the run folder.
.include corner.inc
.param lum=0.13 dl=0

* THE CLOCK BUFFER UNIT, gate and drain at the rail
vdn dn 0 {vdd}
xn dn dn 0 0 sg13_lv_nmos w=1.5u l={(lum*1u)+dl} ad=0.51p as=0.51p pd=3.68u ps=3.68u
vdp dp 0 0
vsp sp 0 {vdd}
xp dp dp sp sp sg13_lv_pmos w=2.25u l={(lum*1u)+dl} ad=0.765p as=0.765p pd=5.18u ps=5.18u

.control
set num_threads=1
foreach lum 0.13 0.15 0.2 0.26 0.35
  alterparam lum=$lum
  alterparam dl=0
  reset
  op
  let inom = -i(vdn)
  let ipom = i(vsp)
  set inom = "$&inom"
  set ipom = "$&ipom"
  alterparam dl=2n
  reset
  op
  let ilong = -i(vdn)
  let iplong = i(vsp)
  echo "row $lum $inom $&ilong $ipom $&iplong" >> length.txt
end
.endc
.end
