* supply resonance of lna_decap tiles on a bond-wire supply: two tiles on 1 nH (VDD), one tile on 1 nH (VDDF), two tiles on 0.5 and 2 nH
* run by hand after `make netlists`, from this folder, by ngspice -b supply_resonance.sp, once for each section of supply_corners.lib (tt, ss_hot, ff_cold)
* the pair on 1 nH must keep q_peak at most 2 at every corner; the other cases are reported only
.lib supply_corners.lib tt
.include ../../../build/netlists/lna_decap.spice

* supplies, each through 0.3 ohm and its bond wire, tested by 1 A of AC into the node
vpair pair_source 0 {vsupply}
rpair pair_source pair_wire 0.3
lpair pair_wire pair 1n
xpair1 pair 0 lna_decap
xpair2 pair 0 lna_decap
ipair 0 pair dc 0 ac 1

vsingle single_source 0 {vsupply}
rsingle single_source single_wire 0.3
lsingle single_wire single 1n
xsingle single 0 lna_decap
isingle 0 single dc 0 ac 1

vshort short_source 0 {vsupply}
rshort short_source short_wire 0.3
lshort short_wire short 0.5n
xshort1 short 0 lna_decap
xshort2 short 0 lna_decap
ishort 0 short dc 0 ac 1

vlong long_source 0 {vsupply}
rlong long_source long_wire 0.3
llong long_wire long 2n
xlong1 long 0 lna_decap
xlong2 long 0 lna_decap
ilong 0 long dc 0 ac 1

* one tile on an ideal source, for its capacitance
vtile tile 0 dc {vsupply} ac 1
xtile tile 0 lna_decap

.control
set num_threads=1
ac dec 500 10meg 10g
let tile_c = imag(-i(vtile)) / (2 * pi * frequency)
meas ac c_tile find tile_c at=100meg
meas ac c_tile_244 find tile_c at=2.44g

* peak, Q against sqrt(L/C) at the 100 MHz capacitance, -3 dB width, and Z at 2.44 GHz as magnitude, real and imaginary part
foreach case pair single short long
  if $case eq 'single'
    let tiles = 1
  else
    let tiles = 2
  end
  if $case eq 'short'
    let wire = 0.5e-9
  else
    if $case eq 'long'
      let wire = 2e-9
    else
      let wire = 1e-9
    end
  end
  let z = mag(v($case))
  let z_peak = vecmax(z)
  let z_top = 0.99999 * z_peak
  let z_half = z_peak / sqrt(2)
  meas ac f_peak when z=z_top rise=1
  meas ac f_low when z=z_half rise=1
  meas ac f_high when z=z_half fall=1
  let z_real = real(v($case))
  let z_imag = imag(v($case))
  meas ac z_re find z_real at=2.44g
  meas ac z_im find z_imag at=2.44g
  meas ac z_244 find z at=2.44g
  let q_peak = z_peak / sqrt(wire / (tiles * c_tile))
  let q_width = f_peak / (f_high - f_low)
  echo "$case tiles $&tiles wire $&wire f_peak $&f_peak z_peak $&z_peak q_peak $&q_peak f_low $&f_low f_high $&f_high q_width $&q_width z_244 $&z_244 re $&z_re im $&z_im"
end
echo "tile c_100meg $&c_tile c_2g44 $&c_tile_244"
.endc
.end
