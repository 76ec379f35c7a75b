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

RESULTS_TABLE

## Building and testing

The project needs these tools on the PATH: `signoff` (the sign-off command,
which the project does not contain and never changes), ngspice, xschem, Yosys,
Icarus Verilog and OpenROAD with its flow scripts (`$FLOW_HOME`), and the
sky130A kit under `$PDK_ROOT`. Tcl 8.6 with tcllib runs the scripts.

| Command | What it does |
|---|---|
| `make` | builds every netlist and runs the read bench at typical, printing its figures |
| `make test` | builds everything from source, runs the script tests and the controller benches, then `signoff run` on every configuration in `signoff/` |
| `make controller-flow` | the stock OpenROAD flow on the controller |

`make test` is the test command, and CI (`.ci/run`) calls it. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending`, the list of what is not met or
not built yet, which the run prints.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (xschem schematics) |
| `spice/` | blocks above the leaf cells |
| `rtl/`, `tb/` | controller and its testbench |
| `benches/` | ngspice decks, one for each bench of the configuration |
| `scripts/` | Tcl generators and measurements |
| `flow/` | the controller's flow settings |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the scripts (`cases/`, `fixtures/`, `faults/`) |
| `doc/` | reference sections, the design review and the failure notes |
