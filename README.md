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

The stages and the files between them are listed in the table below.

| stage          | module                    | writes                                         |
|----------------|---------------------------|------------------------------------------------|
| staging        | clampcap/staging.py       | build/netlist/sg13g2_io.spi, absent-cell list  |
| decks          | clampcap/decks.py, decks/ | one ramp deck per pin and state                |
| runner         | clampcap/runner.py        | raw files in build/cache, keyed by SHA-256     |
| raw reader     | clampcap/rawfile.py       | vectors of binary and ASCII raw files          |
| charge method  | clampcap/charge.py        | window charge, static and Miller parts         |
| sweep          | clampcap/sweep.py         | kit slew index, ranges and means               |
| records        | clampcap/characterise.py  | build/records/CORNER/ramps.csv, summary.csv    |
| Liberty writer | clampcap/liberty_writer.py| build/lib/CORNER/CELL.cell, merged by make     |
| proofs         | ac_check, kit_median, path_check, yosys_map | build/proofs/CORNER/        |
| gates          | clampcap/gates.py         | gates, written cells and miss list             |
| report         | clampcap/report.py        | reports/clampcap_CORNER.txt                    |

Every transient deck includes models/antenna_repair.lib, which sets tt = 0 on
the kit's darea and dperim diode cards, because ngspice 45 stalls on them at
zero bias; the .ac proof keeps the kit's own cards and reports what the repair
moves. Every deck ties the floating rppd bulk node sub! to iovss.

## 2. Tools

The project needs the tools in the table below on PATH; the Python packages
are pinned in requirements.txt and installed by the make targets.

| tool     | use                                                          |
|----------|--------------------------------------------------------------|
| ngspice 45 | every simulation, in batch mode with binary raw output     |
| OpenSTA (`sta`) | the path check, report_dcalc in min and max analysis  |
| Yosys    | the map check, abc -liberty on the kit's stdcell library      |
| signoff  | the project's sign-off, `signoff run signoff/clampcap.toml`   |
| make, patch | the build, and the planted faults of signoff              |

The kit is read from $PDK_ROOT/ihp-sg13g2 (default /opt/pdk).

## 3. Commands

On a fresh machine these two commands do all the set-up.

    make library      # writes the default sample library at typ_1p2V_3p3V_25C
    make test         # runs the tests

`make library` characterises the default sample (the sg13g2_IOPadIn pad and the
sg13g2_IOPadOut4mA c2p pin), writes the candidate library
build/lib/candidate/clampcap_typ_1p2V_3p3V_25C.lib, runs the proofs and gates,
writes the written library build/lib/clampcap_typ_1p2V_3p3V_25C.lib and the
report reports/clampcap_typ_1p2V_3p3V_25C.txt. Other targets are listed below.

| target           | does                                                           |
|------------------|----------------------------------------------------------------|
| make check       | the miss list against signoff/pending, the written library against the gates |
| make sample      | copies the built libraries into liberty/ (committed samples)   |
| make signoff     | `signoff run signoff/clampcap.toml`                            |
| make benchmark   | ngspice points and seconds per pin-state, run afresh           |

## 4. Libraries and gates

The candidate library holds every measured cell; signoff judges it. The
written library holds the candidate cells whose every pin passes every
accuracy gate of the project: the .ac admittance check (5 % or 10 fF), the kit
median per pin class (25 % on the plain netlist, taken over every measured
value of the class) and, on core pins, the path check (10 % in OpenSTA's min
and max analysis). A cell that misses is left out of the written library as a
whole at that corner and stands on signoff/pending with its measured error.
A written library with no cell is a legal result.

## 5. Sign-off

signoff is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands on
signoff/pending, the one list of what is not met or not built yet; no release
is made while it holds a row.
