* TIAN LOOP GAIN
* Loop gain from the two injections of the probe between FB and FBIN: the voltage
* injection's plot is named in voltage_plot, and the current injection's is the current
* plot. Leaves gain_db and phase (deg) in the current plot.
let v1 = {$voltage_plot}.v(fbin)
let i1 = {$voltage_plot}.i(vprobe)
let v2 = v(fbin)
let i2 = i(vprobe)
let gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
