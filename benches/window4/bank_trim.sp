TIQ 4-bit bank alone, switching point of every comparator at every trim code
.include ../../ip/tiq_bank4.spice

* SUPPLY
* VREG is the regulator's rail at 27 C, 1.80 V at every corner.
vvreg vreg 0 1.8

* TRIM LINES
* One set of lines drives all fifteen comparators. vcode holds the code c, and s = 63 - c
* is the segment level: T0..T3 are its bits, and U_j is high where s / 16 > j. The half
* step keeps floor() clear of its jumps.
vcode code 0 0
bs level 0 v = 63.5 - v(code)
bt0 t0 0 v = {vddl} * (floor(v(level)) - 2 * floor(v(level) / 2))
bt1 t1 0 v = {vddl} * (floor(v(level) / 2) - 2 * floor(v(level) / 4))
bt2 t2 0 v = {vddl} * (floor(v(level) / 4) - 2 * floor(v(level) / 8))
bt3 t3 0 v = {vddl} * (floor(v(level) / 8) - 2 * floor(v(level) / 16))
bt4 t4 0 v = {vddl} * u(floor(v(level) / 16) - 0.5)
bt5 t5 0 v = {vddl} * u(floor(v(level) / 16) - 1.5)
bt6 t6 0 v = {vddl} * u(floor(v(level) / 16) - 2.5)
bt7 t7 0 v = {vddl} * u(floor(v(level) / 16) - 3.5)
bt8 t8 0 v = {vddl} * u(floor(v(level) / 16) - 4.5)
bt9 t9 0 v = {vddl} * u(floor(v(level) / 16) - 5.5)
bt10 t10 0 v = {vddl} * u(floor(v(level) / 16) - 6.5)

* COMPARATORS
* Each input follows its inverter 1 output, so the operating point sits on inverter 1's
* switching point. The static offset of inverter 2 (1 to 3 mV, the same at every code)
* is left out.
xc1 in1 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out1 tiq_bank4_c1
xc2 in2 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out2 tiq_bank4_c2
xc3 in3 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out3 tiq_bank4_c3
xc4 in4 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out4 tiq_bank4_c4
xc5 in5 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out5 tiq_bank4_c5
xc6 in6 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out6 tiq_bank4_c6
xc7 in7 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out7 tiq_bank4_c7
xc8 in8 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out8 tiq_bank4_c8
xc9 in9 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out9 tiq_bank4_c9
xc10 in10 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out10 tiq_bank4_c10
xc11 in11 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out11 tiq_bank4_c11
xc12 in12 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out12 tiq_bank4_c12
xc13 in13 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out13 tiq_bank4_c13
xc14 in14 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out14 tiq_bank4_c14
xc15 in15 vreg 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 out15 tiq_bank4_c15
ef1 in1 0 xc1.o1 0 1
ef2 in2 0 xc2.o2 0 1
ef3 in3 0 xc3.o3 0 1
ef4 in4 0 xc4.o4 0 1
ef5 in5 0 xc5.o5 0 1
ef6 in6 0 xc6.o6 0 1
ef7 in7 0 xc7.o7 0 1
ef8 in8 0 xc8.o8 0 1
ef9 in9 0 xc9.o9 0 1
ef10 in10 0 xc10.o10 0 1
ef11 in11 0 xc11.o11 0 1
ef12 in12 0 xc12.o12 0 1
ef13 in13 0 xc13.o13 0 1
ef14 in14 0 xc14.o14 0 1
ef15 in15 0 xc15.o15 0 1


* STARTING POINT
* Each code's operating point starts from the nominal thresholds, which lets Newton
* converge without gmin stepping and takes about 40% less CPU than gmin stepping from
* scratch, with the same switching points.
.nodeset v(in1)=0.69 v(in2)=0.72 v(in3)=0.75 v(in4)=0.78 v(in5)=0.81 v(in6)=0.84 v(in7)=0.87
+ v(in8)=0.90 v(in9)=0.93 v(in10)=0.96 v(in11)=0.99 v(in12)=1.02 v(in13)=1.05 v(in14)=1.08
+ v(in15)=1.11
.nodeset v(xc1.o1)=0.69 v(xc2.o2)=0.72 v(xc3.o3)=0.75 v(xc4.o4)=0.78 v(xc5.o5)=0.81 v(xc6.o6)=0.84
+ v(xc7.o7)=0.87 v(xc8.o8)=0.90 v(xc9.o9)=0.93 v(xc10.o10)=0.96 v(xc11.o11)=0.99 v(xc12.o12)=1.02
+ v(xc13.o13)=1.05 v(xc14.o14)=1.08 v(xc15.o15)=1.11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f bank_trim.dat

* CODES
* One operating point per code. Newton from the previous code's solution (a DC sweep of
* vcode) took about 150 iterations a code at tt.
let code = -64
while code < 64
  alter vcode dc = $&code
  op
  wrdata bank_trim.dat v(code) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(in8) v(in9) v(in10) v(in11) v(in12) v(in13) v(in14) v(in15)
  unset wr_vecnames
  destroy
  let code = code + 1
end
.endc
.end
