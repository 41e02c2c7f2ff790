TIQ 4-bit bank alone, threshold shift from the leakage of the off trim switches
.include ../../ip/tiq_bank4.spice

* SUPPLY
* VREG is the regulator's rail at the bench temperature, 1.80 V - 1.24 mV/K x (temp - 27 C),
* 1.678 V at 125 C. A lower rail leaves the off PMOS switches less gate drive.
bvreg vreg 0 v = 1.8 - 1.24e-3 * (temper - 27)

* TRIM LINES AT THE ZERO CODE
* Comparators 1 to 6 switch NMOS binary and PMOS unary segments (lines n0..n10), the
* others PMOS binary segments and an NMOS stack (lines p0..p10). At the zero code T0..T6 are
* high and T7..T10 low, so the off switches are the PMOS ones on n4..n6 and p0..p3 and the
* NMOS ones on p7..p10.
vn0 n0 0 {vddl}
vn1 n1 0 {vddl}
vn2 n2 0 {vddl}
vn3 n3 0 {vddl}
vn4 n4 0 {vddl}
vn5 n5 0 {vddl}
vn6 n6 0 {vddl}
vn7 n7 0 0
vn8 n8 0 0
vn9 n9 0 0
vn10 n10 0 0
vp0 p0 0 {vddl}
vp1 p1 0 {vddl}
vp2 p2 0 {vddl}
vp3 p3 0 {vddl}
vp4 p4 0 {vddl}
vp5 p5 0 {vddl}
vp6 p6 0 {vddl}
vp7 p7 0 0
vp8 p8 0 0
vp9 p9 0 0
vp10 p10 0 0

* COMPARATORS
* Each input follows its inverter 1 output, so the operating point sits on inverter 1's
* switching point. The static offset of inverter 2 is the same at both gate levels, so it
* drops out of the shift.
* Every comparator is run and the largest shift is kept, because the one that leaks most
* depends on how many PMOS switches are off and on the gm of its inverter 1.
xc1 in1 vreg 0 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 out1 tiq_bank4_c1
xc2 in2 vreg 0 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 out2 tiq_bank4_c2
xc3 in3 vreg 0 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 out3 tiq_bank4_c3
xc4 in4 vreg 0 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 out4 tiq_bank4_c4
xc5 in5 vreg 0 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 out5 tiq_bank4_c5
xc6 in6 vreg 0 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 out6 tiq_bank4_c6
xc7 in7 vreg 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 out7 tiq_bank4_c7
xc8 in8 vreg 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 out8 tiq_bank4_c8
xc9 in9 vreg 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 out9 tiq_bank4_c9
xc10 in10 vreg 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 out10 tiq_bank4_c10
xc11 in11 vreg 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 out11 tiq_bank4_c11
xc12 in12 vreg 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 out12 tiq_bank4_c12
xc13 in13 vreg 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 out13 tiq_bank4_c13
xc14 in14 vreg 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 out14 tiq_bank4_c14
xc15 in15 vreg 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 out15 tiq_bank4_c15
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

.control
set num_threads=1

* REAL OFF LEVELS
op
let real = vector(15)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let real[$k - 1] = v(in$k)
end
let far_pmos = v(vreg) + 0.4

* FAR OFF
* PMOS switch gates 0.4 V above VREG, NMOS switch gates 0.4 V below VSS
foreach line vn4 vn5 vn6 vp0 vp1 vp2 vp3
  alter $line dc = $&far_pmos
end
foreach line vp7 vp8 vp9 vp10
  alter $line dc = -0.4
end
op
let shift = vector(15)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let shift[$k - 1] = abs(v(in$k) - op1.real[$k - 1]) * 1000
end

* RESULT
let shift_mv = vecmax(shift)
let worst = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if shift[$k - 1] = shift_mv
    let worst = $k
  end
end
echo "shift_mv = $&shift_mv"
echo "shift_comparator = $&worst"
echo "vreg_v = $&v(vreg)"
.endc
.end
