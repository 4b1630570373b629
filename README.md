# jabtile

jabtile draws and signs off small memories on IHP SG13G2 with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos. Its first product is an 8x8 memory whose standby supply current does not depend on the stored data, built from a PMOS-reading 9T bitcell (`pr9t`) with a power-gated write path and an always-off balancing device, and a pulsed PMOS sense amplifier. Layouts are drawn by our own klayout.db code on the kit's SG13_dev PCells, schematics are rendered by Jinja2 from `jabtile/sizes.toml`, and benches are ngspice decks.

## Set-up

    make
    make test

`make` installs the Python package and builds every layout and netlist into `build/`. It draws two bitcells, `pr9t` from the `[pr9t]` table of `jabtile/sizes.toml` and `pr9t_wide` from `[pr9t_wide]`, which holds attempt B of the write study; `python3 -m jabtile.cells.pr9t NAME` draws one of them into `build/NAME.gds`. `make` also draws the row driver `rowdrv`, the sense amplifier `sense_amp` at the column pitch, whose input pair `python3 -m jabtile.checks.guard build/sense_amp.gds` checks for a closed n-well guard ring on VDD, the column `column8` with its reference strip, `column8_pair`, two columns side by side as the array abuts them, `replica`, the replica column whose detector and buffer give the columns ISO and SAE, the row decoder `decoder`, and `array8x8`, the signed-off block, which `jabtile/tiler.py` puts together from the other cells. `make test` runs pytest and then `signoff run signoff/array8x8.toml`.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| KLayout (`klayout`) | runs the kit's PCells when `build/devices.gds` is drawn |
| Magic, Netgen | extraction and LVS inside `signoff` |
| ngspice | the benches |
| the ihp-sg13g2 kit | under `$PDK_ROOT` (default `/opt/pdk`) |

Benches need `PDK=ihp-sg13g2` in the environment, which the Makefile sets. `jabtile bench` hands a bench over to `signoff sim` and adds nothing to its output. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which `make test` prints first.

## Commands

    jabtile prim device --dev sg13_lv_pmos --w 1.0 --l 0.13 --fingers 2 -o build/pmos.gds
    jabtile prim pair --dev sg13_lv_pmos --w 1.0 --l 0.13 --dummies 1 --ring nwell -o build/sa_pair.gds
    jabtile cell pr9t -o build/pr9t.gds
    jabtile cell pr9t --mirror -o build/pr9t2.gds
    jabtile cell column8 -o build/column8.gds
    jabtile array --cell pr9t --rows 8 --cols 8 --sense pulsed-pmos
    jabtile size pr9t
    jabtile bench leak --corner all --temp -40,25,125 --netlist extracted
    jabtile bench offset --corner all --mc 40 --seed 7
    jabtile bench read --corner ss --mc 40 --seed 7
    jabtile signoff build/array8x8

A bad argument gets one line that names it and a non-zero exit, and nothing is written. `jabtile size pr9t` runs from the root of a checkout and rewrites the `[pr9t]` table of that checkout's `jabtile/sizes.toml`, or of the file given with `-o`, and prints the path it wrote.

## Layout of the repository

| Path | Contents |
|---|---|
| `jabtile/` | the library: `rules.py`, `sizes.py`, `devices.py`, `prims.py`, `cells/`, `netlists.py`, `sizing.py`, `analysis.py`, `checks/`, `templates/`, `cli.py` |
| `benches/` | ngspice decks, the generators of the generated ones, and `studies/` outside CI |
| `signoff/` | the configuration, the locked limits copy and `pending` |
| `doc/` | design review, sizing record and budget |
| `tests/` | pytest tests |
