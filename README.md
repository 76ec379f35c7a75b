# Vanrow

Vanrow is a 256-bit SRAM macro (16 words of 16 bits) of 8T cells in SKY130,
for a low-power microcontroller. Each cell has a differential write port and a
decoupled read port, a two-device stack onto a single-ended read bitline, so
the storage inverters are sized for write margin and low-voltage retention and
not for read stability. The macro reads in 5 ns at the slow corner, 1.35 V and
-40 C, and holds its data at a regulated 1.0 V in sleep. Its supply range is
1.35 to 1.95 V and its temperature range -40 to 125 C. Margins are untrimmed.

```
   EN WE SLEEP RST_N          CLK            ADDR[3:0]      DIN[15:0]
     |  |   |    |             |                 |              |
  +--v--v---v----v--+   +------v---------+   +---v----------+   |
  | controller      |-->| timing         |-->| decoder      |   |
  | (SystemVerilog, | RDEN  local clock, |   | addr latches,|   |
  |  kit cells)     | WREN  SAE, PRE_N,  |   | predecode,   |   |
  +--+-----+--------+ RET | LATCH_N, WDEN|<--| row drivers, |   |
     |     |            +--+---+---+-----+   | replica row  |   |
   READY  RET              |   |   |         +--+-------+---+   |
           |            PRE_N SAE WDEN     RWL[15:0] WWL[15:0]  |
           |               |   |   |          |       |         |
           |   +-----------v---+---+----------v-------v--+      |
           |   | array_core: precharge row, 16 x 16 8T   |      |
           |   +----+----------------+--------------+----+      |
           |      RBL[15:0]      WBL/WBLB[15:0]    VDDA         |
           |   +----v-------+  +------v---------+   |           |
           |   | read sense |  | write drivers  |<--+-----------+
           |   +----+-------+  +----------------+   |
           |        v DOUT[15:0]                    |
           |   +------------------------------------+-----+
           +-->| retention regulator    VREF, IREF, VDDR |
               +-----------------------------------------+
```

## Results

The figures below come from the clean-clone run of `.ci/run` at commit
f863d57 on the build machine (`git clone`, then `HOME=$(mktemp -d) CI=true
bash .ci/run`, which calls `make test` and so `signoff run
signoff/vanrow.toml -j 6`): 51.5 minutes, exit code 0, every row met,
SIGNOFF PASS for array_core and SIGNOFF OPEN for vanrow on the two listed
misses. The design and the benches there are those of this page. The macro
benches simulate the array_core extracted from its layout (capacitance only)
and the rest of the macro from its schematics: the periphery, the regulator
and the controller's final netlist from the stock flow at transistor level,
with inputs through kit buffers and each DOUT loaded by a kit buffer input
and 20 fF. The bit-cell rows use the extracted bit cell. The datasheet gives
every row with its source and bench.

| Row | Limit | Figure | Worst corner | Bench |
|---|---|---|---|---|
| Read access, clock to data | at most 5 ns (stretch 3.5 ns) | 2.46 ns | ss_cold | read_write |
| Read energy per access | at most 8 pJ | 4.38 pJ | tt | read_write |
| Words 0, 1, 14, 15: checkerboard, inverse and a distinct value | 0 errors in at least 128 bits | 0 errors in 208 bits | all five | read_write |
| All 16 words: checkerboard, inverse and a distinct value | 0 errors in at least 512 bits | 0 errors in 768 bits | tt | read_write_all |
| Hold noise margin at 0.93 V, mean - 3 sigma of 50 (extracted cell) | at least 100 mV | 192 mV | sf_cold | hold_snm |
| Hold noise margin at 0.85 V (stretch, extracted cell) | above 0 mV | 162 mV | sf_cold | hold_snm |
| Write margin, mean - 3 sigma of 50 (extracted cell) | at least 150 mV | 292 mV | ss_cold | write_margin |
| Retention current, array and regulator | at most 20 uA | 1.69 uA | ff_hot | retention |
| Regulator output, 10 nA to 20 uA | 0.93 to 1.07 V | 0.9916 to 1.0105 V | sf_cold, ff_hot | regulator |
| Regulator output, 20 mismatch samples | 0.93 to 1.07 V | 0.9761 to 1.0297 V | sf_cold, ff_hot | regulator |
| Regulator phase margin, Tian injection | at least 45 deg | 59.5 deg (55.0 deg over 20 mismatch samples) | sf_cold, 10 nA | regulator |
| Lowest array supply after sleep entry | at least 0.93 V | 0.965 V | tt, 10 nA | sleep_entry |
| Model read access against the transistors, rising and falling DOUT apart | within 15% | 6.6% | ss_cold | model_match |
| Controller bench around the model | 0 failures, at least 32 read checks, no unknown output after reset | 0 failures in 339 checks, none unknown | | ctrl_bench |
| Controller setup and hold slack, 100 MHz, 5% derate | at least 0 ns | 0.000 and 0.240 ns | slow and fast libraries | ctrl_flow |
| Controller margin from the enable latches to RDEN and WREN (project row) | at least 0 ns | 1.077 ns | slow library | ctrl_flow |
| All 16 words read after a 50 us sleep (project row) | 0 errors in 256 bits | 0 errors in 272 bits | all five, both loads | sleep_entry |
| Whole macro in sleep, VDD pin and IREF, periphery gated (project row) | at most 5 uA | 1.756 uA (retention core 1.685 uA) | ff_hot | retention |
| The same with ADDR, DIN, EN and WE held at VDD, each checked at 1.95 V (project rows) | at most 5 uA | 1.755 uA | ff_hot | retention_pins_high |
| VDDP's droop behind the headers in reads and writes (project row) | at most 50 mV | 28.4 mV | ff_hot | read_write |
| Read access with the periphery gated (project row) | at most 2.6 ns | 2.46 ns | ss_cold | read_write |
| Precharge released before the selected read word line, RWL at 10% less PRE_N at 90% (project row) | at least 0 ns | 0.025 ns | ff_hot | read_write |
| VDDP back after the wake edge (project row) | at most 20 ns | 7.66 ns | fs_hot | sleep_entry |
| Peak current at wake over a read's peak (project row) | at most 1 | 0.853 | sf_cold, 20 uA | sleep_entry |
| DOUT bits changed through sleep and wake (project row) | 0 | 0 | all five, both loads | sleep_entry |
| Highest array word line from the wake edge until READY (project row) | at most 0.1 V | 12.1 mV | ff_hot | sleep_entry |
| All 16 words read after a reset in sleep from a collapsed VDDP, and a word after resets with SLEEP high and the clock stopped (project rows) | 0 errors in 256 bits | 0 errors in 272 bits | all five | wake_reset |
| Peak current after a reset in sleep over the reads' peak (project row) | at most 1 | 0.845 | sf_cold | wake_reset |
| VDDP back within 50 mV of VDD after a reset in sleep (project row) | at most 20 ns | 8.42 ns | ss_cold | wake_reset |
| Highest array word line after a reset in sleep, and after one with SLEEP high (project rows) | at most 0.1 V | 10.3 and 14.4 mV | ff_hot | wake_reset |
| Two sense columns and the power switch in sleep, settled at eight RBL levels (project row) | at most 50 nA | 3.13 nA | ff_hot | sense_sleep |
| Reads at the stated set-up: ADDR, DIN 1.5 ns, EN, WE 4.5 ns (project row) | 0 errors in 64 bits | 0 errors | ss_cold | setup |
| Reads at the stated hold of 1.0 ns (project row) | 0 errors in 64 bits | 0 errors | ff_hot | hold |
| Read word line to sense trip, one cell holding 1 over fifteen holding 0 (array_core, project row) | at most 0.8 ns | 0.778 ns | ss_cold | array_read |
| The same, mean + 3 sigma of 30 mismatch samples (array_core, project row) | at most 1.0 ns | 0.871 ns | ss_cold | array_read |

The array_core row comes from `signoff run signoff/array_core.toml`, which
also runs Magic's full DRC rules and the kit's KLayout deck (no errors in the
bit cell, the precharge cell or array_core) and Netgen LVS against the
schematics (array_core: 2,064 devices and 84 ports match). The set-up and
hold values were chosen from a sweep with margin (Testbenches, Set-up and
hold). The crossings of the ranges are in Crossings of the ranges: no row was
missed there.

Seven faults are planted, each a patch that `signoff run` applies to a copy:
the regulator's bleeder switch on the wrong polarity (caught by the phase
margin at tt, regulator_phase_margin_typical), the sense inverter drawn
without its skew (caught by rbl_discharge, and moving the model's read access
with the transistors'), the read bitline strapped on met2 in the layout
(caught by rbl_discharge), the controller's wake count ending one cycle early
(caught by ctrl_bench), the power switch's main header drawn at the kit's
minimum length (caught by sleep_vdd_current at 5.33 uA), the sense input
stage's footer held on in sleep, and the bit cell's pull-ups widened in the
schematic. The last two are no longer caught and stand in `signoff/pending`
as listed misses: write_margin runs on the drawn cell, which the schematic
patch does not change (Bit cell failures), and with the read bitline held
until VDDP settles the footer's crowbar is bounded by the headers' off
current (Core failures, Footer fault under a settled current).

### Area

| Part | Area (um²) | Source |
|---|---|---|
| Bit cell | 18.30 | drawn (layout/array_core.tcl) |
| Precharge cell | 8.32 | drawn |
| array_core: 16 x 16 cells, precharge row and a ring of dummy cells | 5,729 | drawn |
| Periphery, regulator and controller | 7,600 | estimated from device counts, the regulator's MIM capacitors and the controller's cells (Array layout) |
| Macro | about 13,300, or about 17,000 with wiring and the supply ring | estimate |

The bit cell, the core, the regulator, the controller, the model, the model
comparison and the layout each have a reference section under `doc/`, beside
the datasheet, the design review and the notes on
design failures.

## Building and testing

The project needs these tools on the PATH: `signoff` (the sign-off command,
which the project does not contain and never changes), ngspice, xschem, Yosys,
Icarus Verilog, Magic, Netgen, KLayout and OpenROAD with its flow scripts
(`$FLOW_HOME`), and the sky130A kit under `$PDK_ROOT`. Tcl 8.6 with tcllib
runs the scripts.

| Command | What it does |
|---|---|
| `make` | builds every netlist and runs the read bench at typical, printing its figures |
| `make test` | builds everything from source, runs the script tests and the controller benches, prints `signoff/pending`, then runs `signoff run` on every configuration in `signoff/` |
| `make controller-flow` | the stock OpenROAD flow on the controller, from scratch, checked against the final netlist that the benches simulate |
| `make plots` | the datasheet's curves from the bench output of the last `make test` (needs gnuplot, which it installs from Debian) |
| `make layout` | draws the bit cell, the precharge cell and array_core with Magic from `layout/array_core.tcl`, into `build/layout/` |
| `make layout-drc`, `make layout-lvs` | Magic and KLayout DRC and Netgen LVS of the drawn cells, through `signoff run signoff/array_core.toml` |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (Crossings of the ranges) |
| `make sweep-setup-hold` | the set-up and hold sweep from which the stated values were chosen, outside CI |
| `make sweep-all-words` | read_write_all at the four corners other than tt, outside CI |
| `make datasheet-runs` | the idle current with the clock stopped outside sleep (tt, ff_hot) and the power switch's headers alone (every corner), from `benches/datasheet.toml`, outside CI |

The Makefile exports `GLIBC_TUNABLES=glibc.malloc.hugetlb=1` unless it is
already set, so that ngspice's 3.2 GB of model cards sit in transparent huge
pages where the kernel gives them on request. With that, and a 20 ps
largest step in array_read, the clean-clone run of `.ci/run` at f863d57
took 51.5 minutes on the 8-core build machine with 23.5 GiB, where the same
design's CI had not finished in two hours (Testbenches, Time on the present
build machine).

`make test` is the test command, and CI (`.ci/run`) calls it. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending`, the list of what is not met or
not built yet, which the run prints.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (xschem schematics) |
| `spice/` | blocks above the leaf cells |
| `layout/` | the Magic Tcl script that draws the array with its precharge row |
| `rtl/`, `tb/` | controller and the testbenches of the controller and the model |
| `model/` | the macro's real-number, timed SystemVerilog model |
| `benches/` | ngspice decks, one for each bench of the configuration |
| `scripts/` | Tcl generators and measurements |
| `flow/` | the controller's flow settings |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the scripts (`cases/`, `fixtures/`, `faults/`) |
| `doc/` | reference sections, the design review and the failure notes |
