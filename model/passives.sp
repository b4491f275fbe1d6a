busnel model block: resistor and junction values at the corner
.include header.spice

vdd_source vdd 0 dc {vdd}
vss_source vss 0 dc {vss}

* half of r_g, the return of the midpoint and the z divider, each against a held far end
xrg a 0 vss rhigh w=0.5u l=77u
va a 0 dc 0 ac 0
xrt z vdd vss rhigh w=0.5u l=77u b=20
xrb z vss vss rhigh w=0.5u l=77u b=21
vz z 0 dc 8m ac 0
xcm1 m 0 cap_cmim w=71u l=71u
xcm2 m 0 cap_cmim w=71u l=71u
xcm3 m 0 cap_cmim w=71u l=71u
xcm4 m 0 cap_cmim w=71u l=71u
vm m 0 dc 0 ac 0

* an input well to the substrate, at the input's rest level
xwell n vss ddnwpsub ab=1192p pb=230u
vn n 0 dc 0 ac 0

.control
set num_threads=1
alter @va[acmag] = 1
alter @vz[acmag] = 1
alter @vm[acmag] = 1
alter @vn[acmag] = 1
ac lin 1 100 100
let value = 1/real(-i(va))/1e3
set rg_half_kohm = "$&value"
let value = 1/real(-i(vz))/1e3
set rz_kohm = "$&value"
let value = imag(-i(vm))/(2*pi*100)*1e12
set creturn_pf = "$&value"
ac lin 1 50k 50k
let crg_ff = imag(-i(va))/(2*pi*50k)*1e15
let cdivider_ff = imag(-i(vz))/(2*pi*50k)*1e15
let cwell_ff = imag(-i(vn))/(2*pi*50k)*1e15
let rg_half_kohm = $rg_half_kohm
let rz_kohm = $rz_kohm
let creturn_pf = $creturn_pf
if rg_half_kohm < 10 | rz_kohm < 100 | cwell_ff <= 0
  echo "error: passives out of reach"
  quit 1
end
echo "rg_half_kohm = $&rg_half_kohm"
echo "rz_kohm = $&rz_kohm"
echo "creturn_pf = $&creturn_pf"
echo "crg_ff = $&crg_ff"
echo "cdivider_ff = $&cdivider_ff"
echo "cwell_ff = $&cwell_ff"
.endc
.end
