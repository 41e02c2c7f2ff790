Crossings of the specified ranges
=================================

The five sign-off corners pair each process corner with one temperature and one supply.
The specified ranges allow other pairings, and some of them stress a block harder. ``make crossings``
runs each block's shortest bench once at seven such crossings, outside CI. The corners are in benches/crossings.toml.

==================  =======  ======  =====  ======  ====================  ======================
Crossing            Process  Temp    VIN    VDDL    R and C               What it stresses
==================  =======  ======  =====  ======  ====================  ======================
ss_cold             ss       -40 C   2.7 V  1.62 V  typical               slow and cold
ff_hot_low_vin      ff       125 C   2.7 V  1.62 V  typical               fast and hot, low VIN
sf_cold             sf       -40 C   2.7 V  1.62 V  typical               sf at its other end
fs_hot              fs       125 C   5.5 V  1.98 V  typical               fs at its other end
ss_low_passives     ss       -40 C   2.7 V  1.62 V  low                   passives against MOS
ff_high_passives    ff       125 C   5.5 V  1.98 V  high                  passives against MOS
ff_cold             ff       -40 C   5.5 V  1.98 V  low                   fast and cold, peak
                                                                          bank current
==================  =======  ======  =====  ======  ====================  ======================

Run with the regulator's compensation on VIN
--------------------------------------------

- Date: 2026-12-25, design of commit 6ac05f9 (compensation branch tied to VIN, wider
  mirror; design note "Regulator supply rejection"), with the loop, delay and model
  benches of that commit.
- ``make crossings JOBS=8``: ``signoff sim benches/crossings.toml thresholds hysteresis
  delay startup loop mux psrr ripple line_step``, every block extracted.

Every figure met its limit at every crossing, and no output made an extra transition.

==================  ========  ===========  =========  ========  ========  =========  ========  =========
Crossing            Gap       Hysteresis   Delay      PM light  PM heavy  Settling   VREG max  Mux R_on
                    (mV)      (mV)         (ns)       (deg)     (deg)     (us)       (V)       (ohm)
==================  ========  ===========  =========  ========  ========  =========  ========  =========
ss_cold             43.8      0.38         12.76      73.0      60.2      0.48       1.883     508
ff_hot_low_vin      71.6      0.25         11.60      74.4      67.2      0.40       1.676     402
sf_cold             42.6      0.35         11.16      72.9      59.0      0.47       1.883     258
fs_hot              73.6      0.20         11.19      75.4      69.6      0.38       1.677     114
ss_low_passives     43.7      0.39         12.77      72.6      59.2      0.40       1.885     508
ff_high_passives    71.8      0.23         10.65      76.8      66.3      0.48       1.679     106
ff_cold             57.8      0.24         8.71       73.0      57.6      0.37       1.882     64
==================  ========  ===========  =========  ========  ========  =========  ========  =========

The supply-rejection benches at the same crossings, with the limits of their rows:

==================  ==========  ===============  ===============  ===============
Crossing            PSRR        Ripple: code     Line step: code  Largest MIM
                    (dB)        changes, VREG    changes, VREG    voltage (V)
                                (mV)             (mV)
==================  ==========  ===============  ===============  ===============
ss_cold             -47.3       0, 0.81          0, 0.66          0.67
ff_hot_low_vin      -45.2       0, 1.04          0, 1.56          0.50
sf_cold             -46.7       0, 0.87          0, 0.64          0.69
fs_hot              -46.1       0, 0.90          0, 1.61          0.45
ss_low_passives     -47.0       0, 0.75          0, 0.65          0.72
ff_high_passives    -44.1       0, 1.04          0, 1.58          0.46
ff_cold             -48.0       0, 0.89          0, 0.81          0.60
limit               -40         0, 2.4           0, 3.3           5.0
==================  ==========  ===============  ===============  ===============

At fs_hot and sf_cold, where the Miller-compensated rail rejected VIN worst, the transfer
is now -46.1 and -46.7 dB. The heavy-load margin is lowest at ff_cold, 57.6 deg, against
60.8 deg before the change and 58.9 deg at fs in the CI run of the same commit. The VREG
excursions of the delay steps were 5.2 to 12.5 mV. The loop bench at ff_cold took about
9 minutes on one core, where the sign-off corners take at most 1.4: at ff and -40 C the
dynamic gmin stepping of many operating points fails and the slower fallbacks find them.
That is over the 5 CPU-minutes that a CI run may take, but the crossing is outside CI.

Run with every block extracted
-----------------------------

- Date: 2026-12-25, design of commit 8763fd2, with the regulator and the mux drawn.
- ``make crossings JOBS=8``: ``signoff sim benches/crossings.toml thresholds hysteresis
  delay startup loop mux``, the regulator, the mux, the bank and the shifters extracted
  from their layouts, and the kit's logic cells from their extracted layouts.
- The delay bench now also steps from 0 V and from 1.6 V, and the hysteresis bench counts
  every transition of each output.

Every figure met its limit at every crossing, and no output made an extra transition.

==================  ========  ===========  =========  ========  ========  =========  ========  =========
Crossing            Gap       Hysteresis   Delay      PM light  PM heavy  Settling   VREG max  Mux R_on
                    (mV)      (mV)         (ns)       (deg)     (deg)     (us)       (V)       (ohm)
==================  ========  ===========  =========  ========  ========  =========  ========  =========
ss_cold             43.9      0.37         12.77      76.2      63.2      0.73       1.886     508
ff_hot_low_vin      71.9      0.25         11.66      78.3      71.2      0.79       1.680     402
sf_cold             42.7      0.35         11.17      75.8      61.9      0.71       1.885     258
fs_hot              73.8      0.20         11.21      79.7      73.7      0.76       1.682     114
ss_low_passives     43.8      0.39         12.78      76.2      62.6      0.62       1.884     508
ff_high_passives    72.0      0.23         10.70      80.5      69.5      0.92       1.683     106
ff_cold             57.9      0.24         8.77       76.2      60.8      0.58       1.884     64
==================  ========  ===========  =========  ========  ========  =========  ========  =========

The delay is now the worst over the near and the full-range steps, so it is 2 to 4 ns
above the first run's. At ff_cold the bank current peaks, and the heavy-load margin there
is 60.8 deg, the lowest of the crossings, against 61.6 deg at fs in the CI run of the same
commit. The largest voltage across a compensation MIM was 1.35 V at VIN 2.7 V and 2.75 V
at 5.5 V, with no overshoot, and the VREG excursions of the delay steps were 5.0 to
11.7 mV.

First run
---------

- Date: 2026-12-25, design of commit 82b4f8b (the same circuit as the 200-sample run).
- ``signoff sim benches/crossings.toml thresholds delay startup loop mux``, every block
  from the schematic.
- The thresholds bench of that commit still ramped up and back down at 2 mV/us and
  printed the hysteresis itself. The target now runs the hysteresis bench for that.

Every figure met its limit at every crossing. Nothing had to be mended.

==================  ========  ===========  =========  ========  ========  =========  ========  =========
Crossing            Gap       Hysteresis   Delay      PM light  PM heavy  Settling   VREG max  Mux R_on
                    (mV)      (mV)         (ns)       (deg)     (deg)     (us)       (V)       (ohm)
==================  ========  ===========  =========  ========  ========  =========  ========  =========
ss_cold             43.7      0.18         8.45       76.4      61.4      0.69       1.885     504
ff_hot_low_vin      71.9      0.11         7.89       78.3      71.0      0.75       1.679     404
sf_cold             42.5      0.16         7.56       75.9      59.8      0.67       1.884     260
fs_hot              73.9      0.09         7.93       79.8      73.7      0.73       1.681     114
ss_low_passives     43.6      0.18         8.47       76.4      61.0      0.58       1.883     504
ff_high_passives    72.0      0.10         7.47       80.7      69.0      0.88       1.682     106
==================  ========  ===========  =========  ========  ========  =========  ========  =========

- Gap is gap_min_mv of the thresholds bench, without mismatch. Delay is delay_max_ns of
  the delay bench, at the crossing's own VDDL.
- PM heavy is the lowest margin of the loop bench over SENSE through every threshold.
- Settling and VREG max come from the startup bench (EN low, high, low). The largest
  voltage across a compensation MIM was 1.35 V at VIN 2.7 V and 2.75 V at 5.5 V, with no
  overshoot at any crossing.
- The delay bench printed VREG excursions of 2.2 to 3.5 mV and input RC delays of 1.04 to
  1.14 ns.

The absolute error (a stretch goal) was 63 to 120 mV, largest at the skewed crossings,
as at the sign-off corners.

Before the design changes of the same round, two of these crossings failed. The first
shifter gave 29.6 mV of hysteresis and no falling Q7 at fs_hot (note on the gate-driven
shifter), and ss_low_passives gave 48.0 deg of heavy-load margin (note on the trip-point
margin).
