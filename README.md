# clampcap

Pin-capacitance characteriser for the IHP SG13G2 I/O pad cells. clampcap
measures the pin loads of sg13g2_IOPadIn, sg13g2_IOPadOut4mA,
sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut16mA, sg13g2_IOPadInOut4mA and
sg13g2_IOPadInOut30mA with ngspice on the kit's own netlist and models, and
writes Liberty that OpenSTA and Yosys read.

## 1. Design

Each pin is driven by an ideal voltage source with a straight ramp. The charge
that the source delivers between the kit's slew thresholds (10 % and 90 %),
divided by 0.8 of the swing, is the window capacitance of that ramp. Each pin
is swept over five slews spread log-evenly across the input_transition index
of the kit's own tables for that pin's arcs, rising and falling, in every
state of the other signal pins. rise_capacitance and fall_capacitance are the
means over the sweep, the ranges hold the least and greatest values, and
capacitance is the larger of the two means. On a core pin the window charge is
split at the first stage's 50 % crossing into a static and a Miller part.

The pin table, config/pins.toml, holds every signal port of the six cells. Its
[[pin]] rows are the twelve measured pins, each with its class, first stage
and states; its [[output]] rows are the p2c outputs and the pads of the two Out
cells, which carry no load. The Liberty writer takes each pin group's
direction, function and three_state from it, and nothing of a pin from the
kit's Liberty. The table below gives the measured pins and their states: 21
pin-states in all.

| cell                   | pin    | class             | states held                    |
|------------------------|--------|-------------------|--------------------------------|
| sg13g2_IOPadIn         | pad    | pad input         | none                           |
| sg13g2_IOPadOut4mA     | c2p    | core data         | none                           |
| sg13g2_IOPadOut30mA    | c2p    | core data         | none                           |
| sg13g2_IOPadTriOut16mA | pad    | pad three-state   | c2p_en = 0; c2p = 0, 1         |
| sg13g2_IOPadInOut4mA, sg13g2_IOPadInOut30mA | pad | pad bidirectional | c2p_en = 0; c2p = 0, 1 |
| the Tri and the two InOut cells | c2p | core data | c2p_en = 0, 1                 |
| the Tri and the two InOut cells | c2p_en | core enable | c2p = 0, 1                |

A pad is measured with its driver off. Where the measured pin is c2p or c2p_en
of a cell with c2p_en, the deck pulls the pad to iovss through 1 MOhm, since a
pad in its z state has no DC level of its own. The pad of
sg13g2_IOPadTriOut16mA has no arc of its own in the kit's tables, so its slews
come from the pad input arcs (pad to p2c) of the same corner, as its row's
slew_index names (design review R24); it has no receiver, so no first stage.

The package is four parts, and an import only goes down the table below,
from the verdict to the method. A proof is a peer of characterisation, not its
client: it never imports characterise, it reads the records, and it hands its
decks to the runner's one pool as characterise does. The Liberty reader imports
no module of the package, so the method reads the kit's index, thresholds and
cell names through it as the writer and the proofs do; test_layout holds these
rules.

| part    | folder            | modules                                                  |
|---------|-------------------|----------------------------------------------------------|
| verdict | clampcap/verdict/ | gates, pending (the one reader and checker of signoff/pending), report, corners (the report across corners) |
| proofs  | clampcap/proofs/  | ac_check with ac_diodes (diode time constant, pad reference ramp), ac_reference (tracked core reference ramp, its candidates and points), ac_bias (first-stage gain, pad bias points) and ac_compare (limit, charge fits, comparisons); kit_median, path_check, three_state_check, yosys_map |
| Liberty | clampcap/liberty/ | reader (the one reader of Liberty files: header, thresholds, slew index, cells, pin loads), writer |
| method  | clampcap/method/  | kit (paths, corners, pin table), command_line (the options every command shares), netlist, staging, decks, runner (ngspice runs, cache and the one deck pool), rawfile, charge, ramp (ramp raw files to window charge), sweep, characterise, records |

The stages and the files between them are listed in the table below. Each
stage writes records (CSV) or files, and the next stage reads only those.

| stage          | module                          | writes                                         |
|----------------|---------------------------------|------------------------------------------------|
| staging        | method/staging.py               | build/netlist/sg13g2_io.spi, absent-cell list  |
| decks          | method/decks.py, decks/         | one ramp deck per pin and state, one preamble  |
| runner         | method/runner.py                | raw files in build/cache, keyed by SHA-256     |
| raw reader     | method/rawfile.py, method/ramp.py | vectors of binary and ASCII raw files        |
| charge method  | method/charge.py                | window charge, static and Miller parts         |
| sweep          | method/sweep.py                 | slews of each pin, ranges and means            |
| records        | method/characterise.py, method/records.py | build/records/CORNER/ramps.csv, summary.csv, selection.csv |
| Liberty writer | liberty/writer.py               | build/lib/CORNER/CELL.cell, merged by make     |
| proofs         | proofs/                         | build/proofs/CORNER/                           |
| gates          | verdict/gates.py, verdict/pending.py | gates, written cells and miss list        |
| report         | verdict/report.py, verdict/corners.py | reports/clampcap_CORNER.txt, reports/clampcap_corners.txt |

Every command takes its corner, workers, records folder and proof folder
through the same options: `--corner NAME`, `--jobs N`, `--records FOLDER`
(default build/records, one folder a corner inside) and `--proofs FOLDER`
(default build/proofs); `--out` names the one file that a command writes.

The committed Liberty samples name their writer clampcap.liberty_writer, its
name before the package was split into parts, so that the split moved none of
their bytes; it is liberty/writer.py, and the next change that writes the
samples again takes the new name. The reports and signoff/pending name each
stage by its module in the parts above.

A deck template is a plain ngspice deck. A line that opens with `*#` is a note
on the template, such as why every deck prints `@darea[tt] @dperim[tt]` or
sets `num_threads=1`; decks.template drops it, so a note changes no deck text
and no cache key.

Every transient deck includes models/antenna_repair.lib, which sets tt = 0 on
the kit's darea and dperim diode cards, because ngspice 45 stalls on them at
zero bias; the .ac proof keeps the kit's own cards and reports what the repair
moves. Every deck ties the floating rppd bulk node sub! to iovss.

The .ac proof compares the pin's .ac capacitance at 1 MHz with the ramp's
fitted dQ/dV at three bias points, and with the written value over the 10 to
90 % window; its limit is the specification's 5 % or 10 fF. The .ac analysis
linearises the cell about its .dc state, so its points need a ramp on which
the cell sits at that state. A pad's points fit the slowest index ramp, or
where that is under twenty diode time constants a slower reference ramp, and
lie outside the first stage's switching band (gain of 0.5 or more at the
point), one set for both edges. A core pin-state has one reference ramp, the
kit's slowest slew doubled twelve times (a count: 10.24 us from 2.5 ns), with
the pin's .dc current taken off the ramp's current before Q is integrated,
since .ac measures the displacement current alone. Each edge has its own
points. An all-node .dc sweep runs in the edge's own direction, down from the
high rail for a falling edge and up for a rising one; the upward sweep starts
from .nodeset lines of the downward sweep's point at the low rail, and
ngspice's transient fallback fails it. A mid-knot is a candidate where, over
its stencil (the point and the knots 7.5 % of the swing either side, which the
fitted slope reads), every node of the cell stays within 50 mV of its .dc
value on the reference ramp, and every CMOS stage whose input is the pin (its
outputs found in the kit netlist: the level shifters' input inverters and
latch nodes, and the gate decoder's inverter, NAND2 and NOR2) keeps a gain
under 0.5. The edge takes the candidates nearest 12.5, 47.5 and 82.5 %, with at
least one below and one above the first stage's band, and compares each with a
one-point .ac deck started from the same branch; an edge without such points
misses, its note naming the node of the largest departure. The reference ramp
is never written; each row names its ramp.

The window comparison integrates the .ac capacitance over the 10 to 90 %
window on a 1 % grid along the all-node .dc sweep of each edge's own
direction, on every pin, pads included. One deck a card set runs the 81
points from ngspice's own operating point search and writes each point's
operating point; a point serves an edge where every node of it lies within
ngspice's tolerance (reltol 1e-4 of the voltage and 1 uV) of the edge's sweep.
Every other point starts from the sweep, as one copy of the cell in a copies
deck (up to five copies a deck, each with its own pin source, instance, loads
and .nodeset lines; the supplies and held pins are shared ideal sources), one
copy for both edges where the two sweeps agree. Five copies a deck cost least:
0.17 s of ngspice a point, against 0.21, 0.26 and 0.33 s at 10, 17 and 1
copies, on c2p of sg13g2_IOPadInOut30mA with c2p_en high at typ_1p2V_3p3V_25C
(a probe run outside the product). A copies deck that does not converge is run
again one copy a deck; a copy that still fails fails its window. Where a node
of the sweep steps by more than half its supply between neighbouring points (a
jump: a latch changing state), the .ac integral misses the jump's charge. The
points next to a jump lie where the .ac capacitance diverges at a latch's
fold (178 fF above the other sweep's at 48 % on the falling sweep of c2p of
sg13g2_IOPadOut4mA at slow_1p35V_3p0V_125C) or spikes at a steep stage (214 fF
at 18 % on the pad of sg13g2_IOPadIn at typ_1p2V_3p3V_25C, 111 fF half a point
either side), so a run of jumps is one point wider than its jumps on either
side and closes at the first point where the sweeps up and down agree again
within 50 mV. The run is measured by a transient on the repaired cards: the pin leaves the .dc state before the jump at the reference
ramp's pace, runs to the rail its edge ends at and back to the run's last
point, and holds there for one reference ramp. A pin held at fixed bias past
the jump does not flip in 10 ms on c2p of sg13g2_IOPadOut4mA, since a latch
node is held by leakage alone; the pin charge between two .dc states does not
depend on the path. The charge, less the pin's .dc current, replaces the
trapezoid over the run; the run fails where the transient does not start, or
does not end, within 50 mV of the sweep's state. Each written value of the
pin-state, rise and fall at every slew of its range, is compared with the
window of its edge. The rising and the falling window of a pin-state are two
paths between the same .dc states; over the six corners they differ by at most
0.09 fF (0.32 %) on a core pin and 0.02 fF on a pad, against 1.02 fF on a core
pin when the runs held the jumps alone.

## 2. Tools

The machine must already have the tools in the table below on PATH, and the
kit under $PDK_ROOT/ihp-sg13g2 (default /opt/pdk). .ci/run installs make,
patch, git and python3-venv with apt and checks the others; it installs
nothing else.

| tool     | use                                                          |
|----------|--------------------------------------------------------------|
| ngspice 45 | every simulation, in batch mode with binary raw output     |
| OpenSTA (`sta`) | the path check, report_dcalc in min and max analysis  |
| Yosys    | the map check, abc -liberty on the kit's stdcell library      |
| signoff  | the project's sign-off, `signoff run signoff/clampcap.toml`   |
| make, patch, git | the build, the planted faults of signoff, the tests' copies of the checkout |
| python3 with python3-venv | the virtual environment of the build         |

The Python packages are pinned in requirements.txt. The first `make` makes a
virtual environment of its own, build/venv, with `python3 -m venv`, and
installs them from the package index: 21 wheels, 95 MB downloaded, 531 MB in
build/venv once installed (measured on 2026-12-23 with `pip download` of
requirements.txt and `du` of build/venv). Every module runs with its
interpreter; nothing is installed into the system's Python.

## 3. Commands

On a fresh machine these two commands do all the set-up.

    make library      # characterises the six cells, writes the libraries at typ_1p2V_3p3V_25C
    make test         # runs the tests

`make library` characterises every pin of the pin table at typ_1p2V_3p3V_25C
(21 pin-states of the six cells; 77 s on 8 cores with an empty cache in
.ci/run), writes the candidate library
build/lib/candidate/clampcap_typ_1p2V_3p3V_25C.lib, runs the proofs and gates,
writes the written library build/lib/clampcap_typ_1p2V_3p3V_25C.lib and the
report reports/clampcap_typ_1p2V_3p3V_25C.txt. Each long step (characterise,
ac_check, path_check, three_state_check) runs its decks on the runner's one
pool and prints one line per deck, `TOOL: K/N DECK` and then its seconds (two
decimals), `cached`, `failed, REASON` or `not run, REASON`, and ends in one or
two lines of counts, misses and the file written; the tables stand in the
report. Other targets are listed below.

Ctrl-C (SIGINT) stops a characterisation or a proof at once: it prints one
line, exits with status 130, removes the run folders of the decks it cut and
leaves build/cache holding only finished runs; SIGTERM does the same with
status 143. The stage writes no record then: the records of its last finished
run stand under their manifest, and the next `make library` runs the stage
again.

The tests and the build take every core the process may use. `taskset -c 0,1
make test` holds the tests to two cores; `make library JOBS=2` holds the
ngspice runs of a build to two.

CI (.ci/run) runs `make test`, then `make corners`, which builds all six
corners, then `signoff run` whole on the six candidate libraries. The table
below gives its measured times on clean clones with an empty HOME and an
empty cache; the specification's budget is 60 minutes on 2 cores.

| run | cores | make test | make corners | signoff run | whole .ci/run |
|-----|-------|-----------|--------------|-------------|---------------|
| clean clone of b6f22fb | 2 (taskset) | 178 s | 1068 s (157 to 211 s a corner) | 206 s | 1455 s |
| clean clone of 6886be2 | 8 | 133 s | 386 s (60 to 68 s a corner) | 86 s | 607 s |
| clean clone of ed47df2 (the package in four parts) | 8 | 155 s | 484 s (72 to 86 s a corner) | 132 s | 773 s |
| clean clone of 934b23a (the package in four parts) | 2 (taskset) | 184 s | 1287 s (202 to 235 s a corner) | 293 s | 1768 s |
| clean clone of ff3a473 (core reference ramp, .dc continuation) | 8 | 196 s | 814 s (117 to 152 s a corner) | 148 s | 1161 s |
| clean clone of fb77146 (core reference ramp, .dc continuation) | 2 (taskset) | 253 s | 1768 s (254 to 323 s a corner) | 267 s | 2291 s |
| clean clone of 03fc59f (stage manifests, build lock, interruption, report) | 2 (taskset) | 273 s | 1602 s (244 to 288 s a corner) | 197 s | 2074 s |
| clean clone of 6fcd457 (stage manifests, build lock, interruption, report) | 8 | 241 s | 605 s (95 to 107 s a corner) | 86 s | 935 s |
| clean clone of 3e31226 (tracked core reference ramp) | 8 | 236 s | 614 s (96 to 110 s a corner) | 85 s | 937 s |
| clean clone of 3e31226 (tracked core reference ramp) | 2 (taskset 0,1) | 266 s | 1627 s (245 to 295 s a corner) | 221 s | 2116 s |
| clean clone of cfff369, beside the run above | 2 (taskset 4,5) | 260 s | 1601 s (243 to 296 s a corner) | 209 s | 2071 s |
| clean clone of 2375b3e (window along the branch, jump charge) | 8 | 264 s | 665 s (101 to 125 s a corner) | 94 s | 1026 s |
| clean clone of 31418ce (window along the branch, jump charge) | 2 (taskset 0,1) | 365 s | 1841 s (260 to 347 s a corner) | 211 s | 2420 s |

The last two runs ran side by side on separate cores, so they share the
machine's load alike. The stages of make corners over the six corners, from a
timestamp on each line of their output, are given in the table below; ngspice
seconds are summed from the manifests of the cache each run filled.

| stage | 3e31226, 2 cores | cfff369, 2 cores | 3e31226, 8 cores |
|-------|------------------|------------------|------------------|
| characterise | 419 s | 416 s | 143 s |
| ac_check | 1010 s | 992 s | 337 s |
| path_check | 107 s | 105 s | 51 s |
| the other stages | 90 s | 86 s | 82 s |
| ngspice, all decks | 2707 s in 5429 decks | 2692 s in 5006 decks | 2643 s in 5429 decks |

The window along the branch was timed on two clean clones, each stage from a
timestamp on each line of its output, in the table below. The 2-core run of
31418ce shared the machine with probes and builds on its other cores for part
of its time, so its stages carry that load; its runs of jumps were one point
narrower than the committed rule, with the same decks.

| stage | 2375b3e, 8 cores | 31418ce, 2 cores |
|-------|------------------|------------------|
| characterise | 163 s | 503 s |
| ac_check | 352 s | 1105 s |
| path_check | 58 s | 129 s |
| the other stages | 92 s | 104 s |
| ngspice, all decks | 2824 s in 2456 decks | 2986 s in 2456 decks |

Against 3e31226 the window drops the plain window decks' band continuation
(one-point decks a point). It adds a window deck a card set that writes each
point's operating point (242 decks, 872 s of ngspice on 8 cores), copies decks
where a point leaves its sweep (234 decks, 131 s), all-node sweeps on the pad
pins, and the jump decks (191 decks, 193 s).

Against cfff369 the tracked reference ramp drops the five doubling ramps of
each core pin-state (420 decks, 240 s of ngspice on 2 cores) and the core
pin-states' two multi-point .ac decks (168 decks, about 50 s). It adds one
reference ramp (84 decks; the 83 that finished took 57 s), two upward all-node sweeps (166 decks, 53 s)
and up to twelve one-point .ac decks (762 decks, 184 s) per core pin-state:
ac_check takes 18 s more on 2 cores, the whole run 45 s more (2.2 %).

`make benchmark` on 6 cores (taskset) ran the 126 ramp decks of the six corners
afresh: 940 s of ngspice, 1,272,998 time points, 192.5 s wall (28.9 to 34.4 s
a corner); signoff's whole run on the same six libraries took 124.9 s (logic
25.0 s, arcs 21.1 s, faults 98.8 s), a ratio of 1.54.

| target           | does                                                           |
|------------------|----------------------------------------------------------------|
| make check       | the miss list and the proofs against signoff/pending, the written library against the gates |
| make corners     | `make library check` at each of the six shipped corners, then reports/clampcap_corners.txt and the checks across corners (the swap fault row) against signoff/pending; CI runs it |
| make sample      | copies the built libraries of CORNER into liberty/ (committed samples) |
| make samples     | `make corners`, then the samples of all six corners            |
| make signoff     | `signoff run signoff/clampcap.toml`                            |
| make benchmark   | ngspice points and seconds per pin-state and per corner, run afresh, and the ratio to signoff's whole run on the six candidate libraries (run `make corners` first) |
| make clean-cache | removes the ngspice cache, build/cache, and the run folders     |
| make clean       | removes build/, the virtual environment included               |

The make variables below select what is built.

| variable | values                                                        | default |
|----------|---------------------------------------------------------------|---------|
| CORNER   | typ_1p2V_3p3V_25C, typ_1p5V_3p3V_25C, slow_1p08V_3p0V_125C, slow_1p35V_3p0V_125C, fast_1p32V_3p6V_m40C, fast_1p65V_3p6V_m40C | typ_1p2V_3p3V_25C |
| JOBS     | parallel ngspice runs, a whole number of at least 1            | the cores the process may use (not `nproc`, which counts one core under OMP_NUM_THREADS=1) |
| SCOPE    | `--all` for every pin of config/pins.toml, `--cells CELL ...` for some cells, empty for the quick sample (the two rows marked sample, which the tests use) | `--all` |

Bad input ends in one line on stderr naming its cause and a non-zero exit.
The refusals below come before any recipe or deck runs.

| refusal | when |
|---------|------|
| `CORNER is empty` | make with CORNER set to nothing, which would name build/lib/ itself |
| `build/build.lock is held by another build of this checkout` | a second make in the same checkout while the first runs; a make started under the first (`make corners` runs `make library`) shares the lock, and the lock of a make that has ended is free |
| `the candidate library of CORNER is not built` | `make signoff` before `make corners` has built all six |
| the kit header of the corner | a kit Liberty header without what the writer needs (nom_voltage and the others), before characterisation |

## 4. Cache

Every ngspice run is kept in build/cache under the SHA-256 of its deck text, of
every file the deck loads (netlist, model libraries, antenna repair,
.spiceinit, OSDI binaries), of PDK_ROOT and of the ngspice version. Decks name
the project's own files by bare names and the runner copies them into the run
folder, so the key is the same in every checkout. Each entry's manifest holds
the size and SHA-256 of every raw file; every read checks them, and an entry
that does not match or does not read is moved to build/cache/rejected, named
on stderr, and its deck is run again. An entry is written in build/cache/tmp
and renamed into place, so a full disk or a killed run leaves no half-written
entry; a folder that a killed run leaves in build/cache/tmp is never read and
is removed by the next pool. `make clean-cache` clears the cache.

The records and proofs between the stages are checked in the same way. Each
stage writes its records, then a manifest, STAGE.manifest.json, with the size
and SHA-256 of each record and of each manifest it read. Every reader checks
the manifest first and stops with one line naming the file that does not
match: a record edited by hand, cut short by an interrupted stage or built
from records since replaced. The stages and their records are given in the
table below.

| stage | folder | records | read by |
|-------|--------|---------|---------|
| characterise | build/records/CORNER | selection.csv, ramps.csv, summary.csv | the writer and every proof |
| cells | build/lib/CORNER | header.lib, one CELL.cell a measured cell | the candidate and written libraries |
| ac_check | build/proofs/CORNER | ac_check.csv | gates, report, corners |
| kit_median | build/proofs/CORNER | kit_values.csv, kit_median.csv | gates, report, corners |
| path_check | build/proofs/CORNER | path_check.csv | gates, report, corners |
| three_state_check | build/proofs/CORNER | three_state_check.csv | report |
| gates | build/proofs/CORNER | gates.csv, misses.csv | the written library, yosys_map, report, corners |
| yosys_map | build/proofs/CORNER | yosys_map.txt | report, `make check` |

Every stage target of the Makefile runs on each `make library`, its ngspice
runs from the checked cache, so a record that fails its manifest is written
again by the stage that owns it. `make -o TARGET` (records, cells, proofs,
gates) holds that target and those before it old; the next reader then stops
on any record of theirs that does not match. The written library's cells are derived by the writer from the
gates record, never from a list that can be edited. The gates require exactly
the rows that each proof plans for the selected pins (one .ac window
comparison an edge at every slew of the range, and three bias points an edge
or one row an edge for a point comparison that did not run; seven kit comparisons a pin; four path rows a
core pin-state), so a missing, doubled or foreign row fails, naming the pin.

## 5. Libraries and gates

The candidate library holds every measured cell; signoff judges it. The
written library holds the candidate cells whose every pin passes every
accuracy gate of the project: the .ac admittance check (5 % or 10 fF), the kit
median per pin class (25 % on the plain netlist, taken over every measured
value of the class) and, on core pins, the path check (10 % in OpenSTA's min
and max analysis). A cell that misses is left out of the written library as a
whole at that corner and stands on signoff/pending, keyed by cell, corner and
pin, with its gate, measured error and limit. A written library with no cell is
a legal result; its header comment names the written cells, each cell left out
with the pin and gate it misses, and the report whose section 1 gives every
pin.

Both libraries hold the pin loads only today (capacitance, rise_capacitance
and fall_capacitance with their ranges, the pins' directions and functions)
and no timing arc. They are used beside the kit's sg13g2_io Liberty, not as a
drop-in for it: OpenSTA reads them with the kit's stdcell library to load the
nets that drive the pads, as the path check does.

The written library holds no cell at any of the six corners today, and this is
a measured result, not a fault: each of the six cells has a pin that misses a
gate at every corner. The table below gives the misses of the `make corners`
run at 7c015b3, whose reports are committed: reports/clampcap_corners.txt
gives each pin at each corner, section 4 of each corner's report gives every
.ac comparison, and signoff/pending gives each miss keyed by cell, corner and
pin with its figure. A window figure is the written value less the .ac
window capacitance.

| pins | gate | measured at the six corners | cause |
|------|------|-----------------------------|-------|
| the four pads | kit median; .ac check | kit median: class medians 57.3 to 59.2 % (pad input), 40.6 to 42.3 % (pad bidirectional), 41.0 to 42.7 % (pad three-state), limit 25 %. .ac check, at every corner: the window comparison, worst -47.5 to -64.1 fF (-23.8 to -50.7 %) on the 0.12 ns ramp, limit 5 % or 10 fF; 197 of the 420 pad window rows miss, every row at 0.12 and 0.28 ns (0.67 to 1.81 diode time constants) and 29 of 84 at 0.65 ns (3.59 and 3.95 time constants). The 252 point comparisons pass, within 4.44 fF | kit median: the plain netlist lacks the pad wiring (design review R3, R17). .ac check: a pad ramp under twenty diode time constants, which the pad's antenna diodes behind their series resistance do not follow (design review R26, R38) |
| the eight core pins | path check | +19.9 to +33.0 % in the max analysis; the min rows pass but for c2p of the Out cells at fast_1p65V_3p6V_m40C (+10.3 %) | the range's greatest value holds the Miller charge, which does not delay the driver (design review R5, R18) |
| the eight core pins at their fast ramps | .ac check, window | the written value lies under the window: c2p by -10.3 to -16.0 fF (-26.1 to -38.9 %), c2p_en by -10.7 to -12.5 fF (-28.4 to -35.9 %), at every corner but fast_1p65V_3p6V_m40C, and for c2p at typ_1p5V_3p3V_25C only on the two Out cells. Of the 765 core window rows that ran, 66 miss: 62 at 0.02 ns and 4 at 0.07 ns (c2p of the Out cells at slow_1p08V_3p0V_125C); none at 0.22 ns or slower | a ramp on which the first stage crosses 50 % only after the window closes (design review R18, R38) |
| c2p_en windows whose jump does not settle | .ac check, window | 75 core window rows do not run: c2p_en of the three enabled cells on the rising window with c2p low at typ_1p5V_3p3V_25C, fast_1p32V_3p6V_m40C and fast_1p65V_3p6V_m40C, and on the falling window with c2p high at both fast corners, each at the five slews | the jump transient ends 61 to 282 mV off the .dc sweep, past the 50 mV limit, on the NAND2 or NOR2 stack node held only by leakage (design review R37, R38) |
| core pin-state edges without three tracked points | .ac check, points | 28 of 84 core pin-states (41 edges): c2p_en of the three enabled cells with c2p low at typ_1p2V_3p3V_25C, typ_1p5V_3p3V_25C, fast_1p32V_3p6V_m40C and fast_1p65V_3p6V_m40C, and with c2p high on the falling edge at every corner but slow_1p08V_3p0V_125C, where a node leaves its .dc value by 2.72 to 3.84 V on the reference ramp; c2p of sg13g2_IOPadOut30mA at fast_1p32V_3p6V_m40C, whose reference ramp stops at timestep too small. The point comparisons of the other 56 pass, within 1.17 fF of .ac | the cell leaves its .dc state on the reference ramp (a latch that flips late, a stack node held by leakage), so the edge has too few points to compare (design review R34, R37); the stopped ramp is the antenna diode hazard (design review R1) |

The .ac gate passes on 8 of the 72 pins of the six corners, all of them c2p:
the three enabled cells at typ_1p5V_3p3V_25C and fast_1p65V_3p6V_m40C, and
the two Out cells at fast_1p65V_3p6V_m40C. The four pads and every c2p_en
miss it at every corner.

The core data and core enable classes pass the kit median at every corner
(3.8 to 7.1 % and 12.2 to 16.6 %). With no pad cell written, the Yosys map
judges none and stands on signoff/pending under proof:yosys_map/CORNER.

The three-state check is the project's own: for each cell with c2p_en, the
operating point with c2p_en low and c2p at each level, the pad pulled to each
rail through 100 kOhm, must draw less than 1 uA. It stands in for signoff's
logic check of the z state (section 7) and fails `make library` when missed.

## 6. Report

reports/clampcap_CORNER.txt is written by `make library` at each corner and
committed. Its sections are listed in the table below.

| section | gives |
|---------|-------|
| header  | the corner and each ramp deck with the first 16 hex digits of its cache key; equal hashes mean equal runs |
| 1       | the answer: the written cells, and per pin its written capacitance beside the shipped value with the error, whether its cell is written, and each gate it misses with the design review's cause |
| 2       | the window capacitance of every ramp, with its static and Miller parts and why a ramp has no split |
| 3       | the written values: means, ranges and capacitance per pin |
| 4       | the .ac admittance check at three bias points and over the window against every written value, with the first stage's gain, the repair shift and each row's ramp; a second table gives each pin-state's window on each edge with and without its jump charge, the jumps, their settling and every written value; a third gives each core pin-state's reference ramp and the points of each edge with their tracking margin |
| 5       | the kit median: each written value against the shipped one, and the median per pin class |
| 6       | the path check in OpenSTA's min and max analysis, with the driver's own error on an ideal load |
| 7       | each gate per pin, and the written cells |
| 8       | the misses: cell, pin, gate, limit, measured figure and the design review's cause |
| 9       | the Yosys map on the written library: pad cells, result, problems, note and cell counts |
| 10      | the three-state check: the pad in its z state pulled to each rail |

reports/clampcap_corners.txt is written by `make corners` from the records and
proofs of the six corners and committed. Its sections are listed in the table
below.

| section | gives |
|---------|-------|
| 1       | each corner's sections, supplies, temperature and the stdcell Liberty of its path check |
| 2       | each pin's capacitance, rise_capacitance and fall_capacitance at the six corners beside the shipped value, with the cells of each written library marked |
| 3       | the kit median per pin class and corner |
| 4       | the path check per core pin and corner, in the max and min analysis, with the kit buffer table's own error on an ideal load |
| 5       | the .ac check per pin and corner: the comparison of largest magnitude and the misses |
| 6       | the written cells and the missing pins per corner |

## 7. Sign-off

signoff is a tool that the project needs, and the project's sign-off. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
every failing item stands on signoff/pending, the one list of what is not met
or not built yet; no release is made while it holds a row. Every row of
signoff/pending has a key in signoff's form (NAME:CHECK or NAME:CHECK:ITEM) and
a reason; `make check` fails on any other line.

signoff's logic check cannot judge the z state of the three pads with c2p_en:
its pull has the same charge at every step_ns, so the pad ends at 0.180 and
2.807 V on sg13g2_IOPadInOut4mA at typ_1p2V_3p3V_25C at step_ns 40, 200 and
1000 alike, short of 10 % of the rail; the same holds at every corner. These
items stand on signoff/pending as one 'tool:' row per cell with the levels
seen at each corner, and the project's three-state check (section 5) stands
in at every corner. signoff's logic deck also fails to reach the operating
point of sg13g2_IOPadInOut4mA at typ_1p5V_3p3V_25C and slow_1p35V_3p0V_125C,
where the pad has no pull at time zero; those two 'tool:' rows name the
project's operating point test, which holds every state of the cell at every
corner without ngspice's fallback, as the stand-in.

Each [[corner]] of signoff/clampcap.toml names the candidate library of its
corner, so `signoff run` needs all six built: CI runs `make corners` first.
The committed samples of every corner are liberty/clampcap_CORNER.lib and
liberty/candidate/clampcap_CORNER.lib; signoff's rebuilt check compares them
with build/lib/. Each sample's header names the `make library CORNER=...` run
that made it, and each pin the ramp deck of its run.
