gibkeysram edge cells against an inner cell: power-up of the extracted array alone
* measure/edge_bias.py runs this deck from the run folder, where it puts the corner's models and
* Magic's netlist of the array with a tilt source in one pull-up gate of every cell

.include header.spice
.include array_tilted.spice

* the header's ramp, with HOLD keeping every bitline at VSS and every wordline low
vdda vdda 0 pwl(0 0 200n {vdd} 260n {vdd})
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdda 0 gibkeysram_array

* thermometer: a diode-connected device on 1 uA shows which temperature each run had
vsupply vdd 0 {vdd}
itherm vdd therm 1u
xtherm therm therm 0 0 sg13_lv_nmos w=1u l=1u

.option method=trap chgtol=1e-16 reltol=1e-4
.end
