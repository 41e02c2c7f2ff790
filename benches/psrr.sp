* VIN-to-VREG transfer with the bank idle, at mid-code and just below T7
.include ../ip/tiq_window.spice
.include fixture.spice

xdut vin vddl 0 vref ibias en sense pad test q1 q2 q3 q4 q5 q6 q7 tiq_window
ven en_drive 0 {vddl}
vtest test_drive 0 0
vpad pad_drive 0 0
vsense sense_drive 0 dc 0 pwl(0 0 1n 0)

.control
set num_threads=1
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vddl) v(sense_drive) v(vin) v(xdut.xcore.vreg)
set wr_vecnames
set wr_singlescale
set db = _db
set txt = .txt
.include find_thresholds.ctl

* OPERATING POINTS
* Bank idle at 0 V, mid-code halfway between T3 and T4, and 1 mV below T7, where
* comparator 7 is in mid-transition and loads VREG with its largest current.
let mid = (tk3 + tk4) / 2
let below7 = tk7 - 0.001
set points = ( 0 $&mid $&below7 )
set names = ( idle mid below7 )

* TRANSFER
* The row's band is 1 kHz to 10 MHz. The sweep runs a decade further each way for the
* datasheet curve.
alter vvin acmag = 1
set worst = -1000
set index = 1
foreach point $points
  set name = $names[$index]
  alter vsense dc = $point
  ac dec 20 100 100meg
  let transfer = db(v(xdut.xcore.vreg) / v(vin))
  let band_max = -1000
  meas ac band_max max transfer from=1k to=10meg
  echo "psrr_$name$db = $&band_max"
  wrdata psrr_$name$txt transfer
  if band_max > $worst
    set worst = "$&band_max"
  end
  let next = $index + 1
  set index = "$&next"
end
if $worst > -999
  echo "psrr_max_db = $worst"
end
.endc
.end
