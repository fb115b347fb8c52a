Merged extraction of the multiplexer core
=========================================

Every whole-circuit bench simulates mux_core from its layout. Magic's flat extraction writes one MOS call for each drawn finger, 299 calls where the schematic has 43 transistors. With capacitance-only extraction the fingers of one device share drain, gate, source and bulk, so ``tools/merge_fingers.py`` writes each such group as one call of the drawn finger with ``m=N``. A finger that Magic wrote with drain and source exchanged joins its group with its junctions swapped, and ad, as, pd and ps are the group's sums divided by N, each on its own side. The wiring capacitors, the rhigh segments, the MIM capacitors and every other line are copied unchanged.

The fingers are merged with m and never with ng, because the kit's PSP cards give a device with ng fingers less gate capacitance than the same number of separate fingers. A hand-run AC deck at typical (Vgs 0.6 V, Vds 0, 1 GHz) read these gate capacitances:

======================================  ===========
Device                                  Gate (fF)
======================================  ===========
twenty 5u/0.13u fingers                 135.8
one 5u/0.13u finger with m=20           135.8
one 100u/0.13u device with ng=20        97.9
======================================  ===========

The kit passes m to the model as its multiplier, so the drain current at Vgs = Vds = 0.6 V was 2.573 mA in all three. With mismatch, the kit draws one threshold offset for a merged device, with its sigma divided by the square root of m. A device as a whole spreads as its separate fingers did, but the fingers no longer differ from each other.

Build and sign-off
------------------

``make all`` writes ``build/extracted/mux_core_merged.spice``. Magic's netlist is taken from the pex check of a copy of the multiplexer's configuration without its ``extracted`` key, because ``signoff extract`` copies the named netlist instead once that key is set, and it refuses a layout that fails LVS. The multiplexer's configuration, the whole-circuit configuration and the extra and crossed-corner bench files name the merged file as the cell's ``extracted`` netlist. The pex check compares it with the schematic, while the lvs check still matches Magic's own extraction of the GDS. The planted open hold source is built with ``make merged``, so its netlist comes from the patched layout. In ``signoff run signoff/mux_core.toml`` at 77484c9, lvs and pex passed (1113 fF of wiring), the fault was caught by lvs and gate_edge stayed open on the pending list.

============  =========  ==================  ==============  ===============
Netlist       MOS calls  Wiring capacitors   rhigh segments  MIM capacitors
============  =========  ==================  ==============  ===============
Magic, flat   299        500                 35              3
merged        43         500                 35              3
============  =========  ==================  ==============  ===============

The merged netlist has exactly the schematic's 43 transistors. The whole circuit drops from about 940 transistors to about 680.

Comparison
----------

The flat runs used the configuration at 65df867 and the merged runs the work tree at 77484c9, on the same GDS. The crossover bench ran at typical with two cores (``signoff sim signoff/wimpel_dac.toml crossover --corner typ -j 2``) and the gates bench at slow with one (``signoff sim signoff/mux_core.toml gates --corner slow``). The margin is the distance of the flat figure from its limit, met or missed, and every change is well inside a tenth of it.

=============================  ========  ===========  ===========  ==========  ===============
Figure                         Limit     Flat         Merged       Change      Margin / 10
=============================  ========  ===========  ===========  ==========  ===============
crossover margin_v             >= 0.15   0.329798     0.331361     +0.00156    0.0180
crossover gate_high_v          <= 1.45   1.08727      1.08738      +0.00011    0.0363
crossover off_share_pct        <= 0.1    0.000316277  0.000316312  +3.5e-8     0.0100
crossover code_after_off_ps    >= 30     72.842       73.034       +0.192      4.28
crossover residue              <= 2e-3   0.020222     0.019100     -0.00112    0.00182
crossover residue_diff         <= 1e-3   0.0097779    0.0094941    -0.00028    0.00088
crossover data_margin_ps       >= 150    298.185      298.163      -0.022      14.8
gates gate_high_v (slow)       <= 1.45   1.14931      1.14937      +0.00006    0.0301
gates edge_ps (slow)           <= 35     44.561       44.561       0           0.956
=============================  ========  ===========  ===========  ==========  ===============

The residue moved most, by 6 % of its margin, and it is far over its limit either way.

Simulation time
---------------

The CPU times below are user plus system time from ``/usr/bin/time`` of decks copied from the two crossover run folders and run by hand with signoff's start-up file (one ngspice thread), a flat and a merged deck side by side. The gates row is the time between writing the deck and its log in its signoff run folder.

===============================  ========  ==========  ========
Deck                             Flat (s)  Merged (s)  Change
===============================  ========  ==========  ========
crossover_0 (typ)                96.8      76.8        -21 %
crossover_share (typ)            36.1      27.0        -25 %
running_op (typ)                 30.6      20.7        -32 %
gates run (slow, mux_core only)  61.3      10.6        -83 %
===============================  ========  ==========  ========

The whole crossover bench took 6.0 and 5.3 minutes of deck time by ``tools/deck_times.py``, and its command used 378 and 322 CPU seconds, while other runs shared the machine. The whole-circuit decks gain 21 to 32 %, about the share of the transistors removed (256 of about 940).
