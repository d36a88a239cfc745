===============================
ilot_cfg configuration register
===============================

``ilot_cfg`` holds the balance code and the band code of the macro. It is an
8-bit shift register loaded over CFG_SDI by CFG_SCK, most significant bit
first, and an 8-bit output register that takes the shifted frame at a rising
edge of CFG_SCK while CFG_LE is high. Every register is clocked by CFG_SCK,
so the block has one clock domain. The outputs change only at a load or a
reset, never while bits are shifted in, and are static between loads. The
RTL is ``rtl/ilot_cfg.sv``.

1 Ports
=======

The block has the following ports. Levels are CMOS at the macro supply.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - RST_N
     - input
     - Active-low reset, asserted asynchronously
   * - CFG_SCK
     - input
     - Serial clock, period 20 ns or longer
   * - CFG_SDI
     - input
     - Serial data, sampled at the rising edge of CFG_SCK
   * - CFG_LE
     - input
     - Load enable, sampled at the rising edge of CFG_SCK
   * - BAL[4:0]
     - output
     - Balance code of the pump's DAC, 16 after reset
   * - BAND[2:0]
     - output
     - Band code of the VCO, 4 after reset

2 Frame
=======

A frame is eight bits, sent with the most significant bit first. The table
gives the bit order on CFG_SDI.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Bit sent
     - Frame bit
     - Output
   * - 1st
     - 7
     - BAL[4]
   * - 2nd to 5th
     - 6 to 3
     - BAL[3] to BAL[0]
   * - 6th
     - 2
     - BAND[2]
   * - 7th and 8th
     - 1 and 0
     - BAND[1] and BAND[0]

After reset the frame register holds the reset codes (10000 100), so a load
with no bits shifted restores BAL 16 and BAND 4.

3 Load sequence
===============

The host changes CFG_SDI and CFG_LE on the falling edge of CFG_SCK. At each
rising edge of CFG_SCK the block does exactly one of the actions below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - CFG_LE at the rising edge
     - Action
   * - low
     - The frame register shifts left by one and takes CFG_SDI as bit 0.
       The outputs hold.
   * - high
     - BAL and BAND take frame bits 7 to 3 and 2 to 0. The frame register
       holds, so a second edge with CFG_LE high loads the same codes again.

A normal load is eight clocks with CFG_LE low and one clock with CFG_LE
high. The following cases follow from the same rule and are part of the
protocol:

- More than eight clocks before a load leave the last eight bits in the
  frame, so leading dummy bits are harmless.
- Fewer than eight clocks leave older bits in the upper frame bits.
- A CFG_LE pulse that contains no rising edge of CFG_SCK has no effect, and
  CFG_SDI may change freely between edges.

4 Reset
=======

RST_N low clears every register to the reset codes at once, whatever CFG_SCK,
CFG_SDI and CFG_LE do. Its release passes through two CFG_SCK register stages,
so the shift and output registers leave reset at a clock edge and never close
to one. As a result, the first two rising edges of CFG_SCK after RST_N rises
are ignored. If RST_N rises within the setup and hold window of an edge, a
third edge can be ignored. A host that starts each frame with three dummy
clocks is unaffected by the release, because only the last eight bits count.
A reset in the middle of a frame discards the bits shifted before it.

5 Connection to the core
========================

The outputs drive the static pins of ``ilot_core`` bit for bit, as the table
shows. Each pin sees one CMOS gate in the core and is constrained with a
20 fF load in the flow.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - ilot_cfg output
     - ilot_core pin
     - Drives
   * - BAL[4] to BAL[0]
     - bal4 to bal0
     - Select inverters of the pump's DAC bits in ``ilot_cp``
   * - BAND[2] to BAND[0]
     - band2 to band0
     - Band current switches in ``ilot_vi``

The codes are written once, after the tester's trim at 27 C and 1.2 V, and
held. Because the outputs move only at a load, the pump and the VCO see no
code change while a frame is shifted in.

6 Verification
==============

The block is checked by two command benches, each run once. The table lists
them with the rows of the specification that they hold.

.. list-table::
   :header-rows: 1
   :widths: 15 55 30

   * - Bench
     - Contents
     - Rows
   * - cfg_sim
     - Icarus testbench ``benches/cfg_tb.sv`` against a reference model
       written from sections 2 to 4. It starts with every input and register
       unknown and asserts RST_N, loads every code once, then makes 1500
       random loads from a fixed seed with short and long frames, repeated
       loads, CFG_LE glitches in both clock phases, and resets in the middle
       of a frame with CFG_SDI and CFG_LE sometimes unknown. The outputs are
       compared with the model every nanosecond. The same testbench runs on
       the RTL and on a zero-delay netlist of the kit's cells synthesised by
       Yosys, and the figures are the sums of both runs.
     - cfg_bench, cfg_reset
   * - cfg_flow
     - The stock OpenROAD flow on ihp-sg13g2 at a 20 ns CFG_SCK period,
       repaired at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners
       of the kit's Liberty, then ``flow/timing.tcl`` on the routed design
       with its extracted parasitics and a 5% derate, and the detailed
       router's DRC check.
     - cfg_route, cfg_setup_slack, cfg_hold_slack

7 Results
=========

The figures below come from ``make cfg-sim`` and ``make cfg-flow``. The
worst setup slack is at the slow corner and the worst hold slack at the fast
corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - RTL
     - Gates
     - Routed
   * - Mismatches against the model
     - 0
     - 0
     -
   * - Unknown outputs after reset
     - 0
     - 0
     -
   * - Routing violations
     -
     -
     - 0
   * - Setup slack, slow / fast (ns)
     -
     -
     - 6.84 / 7.55
   * - Hold slack, slow / fast (ns)
     -
     -
     - 0.292 / 0.123
