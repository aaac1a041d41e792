OpenROAD flow failures
======================

Ripple adders from the platform's adder map
-------------------------------------------

The first configuration kept the sky130hd platform's ``ADDER_MAP_FILE``, so Yosys mapped every
adder and comparator onto chains of ``fa`` and ``ha`` cells. After clock tree synthesis (the flow's
stages up to ``cts``, on a working copy of the margin scan a few edits before commit e99cb0b), the
slow corner was 9.5 ns short on the margin scan's error difference and 8.8 ns short in the PRBS
checker. On the RTL of e99cb0b, synthesis with that adder map still leaves the error difference
11.6 ns short at the slow corner before placement. We now leave the adder map empty, so ABC builds
the adders for delay, and set ``SWAP_ARITH_OPERATORS`` (with ``OPENROAD_HIERARCHICAL``), so
OpenROAD can swap an adder for a faster architecture during repair. With these the worst slack
after clock tree synthesis is -4.25 ns on the RTL of e99cb0b (the run in Logic through the
OpenROAD flow, Results).

Word logic too slow for one clk200 cycle at the slow corner
-----------------------------------------------------------

With the adders fixed, the routed ``rx_ctrl`` misses set-up by 4.41 ns at the slow corner (ss,
100 C, 1.60 V) and by 0.025 ns at typical (Logic through the OpenROAD flow, Results). The word
logic needs about twice the time that one ``clk200`` cycle gives it. The worst paths end on the
margin scan's code registers (the shifted codes, clamped, behind the scan's next-state logic), on
the PRBS checker's and the offset calibration's ones counts of a 32-bit word (8.5 ns of logic at
ss in a hand check after clock tree synthesis), and in the h1 search. These registers load either
in every cycle or in the cycle right after the registers that feed them (the gearbox's word, or
the checker's previous stage), so every one of these paths has a single ``clk200`` cycle and no
multicycle exception is true for them.

This is not fixed yet. Either the stages are split further, or every stage is enabled on the same
strobe phase so that each has the two cycles of a word, with a multicycle constraint of 2 that
the project then proves.
