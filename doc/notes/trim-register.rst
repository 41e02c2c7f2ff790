Trim register of the 4-bit quantizer
====================================

rtl/tiq_trim.sv holds a 7-bit trim code for each of the 15 comparators. The host shifts
the 105-bit word {code15, ..., code1} into a chain, most significant bit first, and a
clock edge with tload high copies the decoded lines into a shadow register. The shadow
drives the bank directly, so shifting never moves a threshold and no gate sits between a
flop and a trim line. The chain holds while tload is high, and tdo gives the loaded word
back during the next 105 shift edges.

Each code c (-64 to 63) becomes s = 63 - c. The lowest four bits of s drive the binary
segments, and the upper three bits a thermometer of seven unary segments. A high line
lowers the threshold.

=============  =========  ====================================================
Port           Direction  Use
=============  =========  ====================================================
clk            in         host serial clock, 10 MHz
trim_rst_n     in         asynchronous reset of the register alone
tdi, tload     in         serial data and load, from the host
tdo            out        last bit of the chain
trimmed        out        set by a load, cleared only by trim_rst_n
trim[164:0]    out        comparator k owns bits 11(k-1) to 11(k-1)+10
=============  =========  ====================================================

Reset clears the chain and trimmed and puts every comparator at the zero code (s = 63).

Flow
----

We run the register through the stock flow with ``python3 flow/flow.py trim`` on a
170 um square die, with the readout's corners and its 5% derate. The figures of the
first full run were:

=======================  ===============
Figure                   Value
=======================  ===============
route_violations         0
setup_slow_ns            24.5684
setup_fast_ns            28.3371
hold_slow_ns             0.3888
hold_fast_ns             0.1958
=======================  ===============

Unannotated clock loads
-----------------------

The first run stopped in flow/slack.tcl, which found 24 drivers without parasitics in the
SPEF. All of them were dummy loads (clkload0 to clkload23) that CTS had put at the leaves
of the tree to balance it. Their outputs drive no net, so the SPEF has nothing for them.

We now pass ``-dont_use_dummy_load`` to CTS in flow/trim.mk, and keep the annotation check
as it is. At a 100 ns period the tree's balance does not limit any slack. The readout's
configuration is unchanged and its run placed no dummy loads.
