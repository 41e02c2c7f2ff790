* SUPPLIES
* VIN and VDDL come from the corner. Each has a small source resistance, and VREF is the
* bench reference behind its own output resistance. VIN also has an AC magnitude and a
* PWL, both idle here, for the supply-rejection benches.
vvin vin_source 0 dc {vdd} ac 0 pwl(0 {vdd} 1 {vdd})
rvin vin_source vin 2
vvddl vddl_source 0 {vddl}
rvddl vddl_source vddl 2
vvref vref_source 0 1.2
rvref vref_source vref 10k
cvref vref 0 10p

* BIAS
* 5 uA from VIN into IBIAS, with the output resistance of a cascoded bench source
ibias vin ibias 5u
ribias vin ibias 50Meg

* INPUTS AND LOADS
.include fixture_loads.spice
