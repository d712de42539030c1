# badtile

badtile lays out analog primitives on IHP SG13G2 with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos), and the ratiometric ring oscillator pair built from them for a resistive-sensor temperature-to-digital converter. Device cells come from Magic's ihp-sg13g2 generators, driven by Tcl that the library writes. Placement, guard rings and routing are klayout.db code, and every layout is written together with a SPICE netlist of what was drawn.

## Use

    make            # every layout and netlist from source, into build/
    make check      # the tests, the ring check, signoff run on signoff/primitives.toml and signoff/ringpair.toml, then the open items

`make test` runs pytest alone, and `make rings` the guard-ring continuity check (`python -m badtile.rings GDS...`) on every built GDS. `python -m badtile.parasitics NETLIST [NET ...]` sums the extracted capacitance between each pair of nets of a netlist that sign-off extracted (build/signoff/primitives/netlists/CELL.spice). `make picture CELL=stage_m` writes a PNG of a built test cell beside its GDS. `make crossings` runs the primitives' benches at the corner crossings outside CI (doc/corners.rst). `make lock` copies the locked limits from the shared folder beside a developer's clone, and is never run in CI.

`signoff/primitives.toml` signs off the primitives' test cells against the netlists of what badtile drew. `signoff/ringpair.toml` signs off the block's cells (`stage`, `ring`, `bias`, `vtoi` and `outbuf`) against their xschem netlists in build/netlist/, with their benches and faults, and holds the specification's rows of the pair `ringpair` to its schematic until the pair is laid out.

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make check` prints.

## Tools

| Tool | Used for |
| --- | --- |
| IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`) | device generators, DRC and LVS decks, ngspice models |
| Magic | device cells (`sg13_hv_nmos`, `sg13_hv_pmos`, `rppd`, `cap_cmim`) and extraction |
| KLayout and its Python module `klayout.db` | placement, routing, guard rings, GDS |
| ngspice | benches |
| xschem | bench schematics, netlisted by `make` |
| OpenVAF | the Verilog-A model of the pair (not written yet) |
| `signoff` | sign-off: DRC, LVS, extraction and the specification's benches |

The Python packages are klayout, numpy and scipy, with pytest for the tests, all served by PyPI. `.ci/run` installs the project with `pip install -e ".[test]"` and runs `make check`.

## Layout of the repository

| Path | Contents |
| --- | --- |
| badtile/ | the library |
| cells/ | test-cell recipes, three sizes of each primitive |
| blocks/ringpair/ | layout recipes of the block's cells, drawn from their schematics |
| xschem/ | cell schematics (cells/), bench schematics (benches/), symbols and the project's xschemrc |
| benches/ | post scripts of the benches |
| signoff/ | sign-off configurations, the locked limits and the open items |
| doc/ | design.rst (the block's cells, their sizing and figures), primitives.rst (the primitives and their figures), design_review.rst, corners.rst |
| tests/ | pytest; cases/ for own inputs, fixtures/ for files taken from elsewhere, faults/ for planted bugs |

Every device comes from Magic's generators, and the record beside each cached device (build/devices/KEY.json) names the generator that made it. No device kind has needed the SG13_dev PCells through `klayout -zz`, so that fallback is not written. Device GDS files are cached in build/devices under a key of the device's kind, its parameters and a hash of the code and Tcl that make it. Each test cell is written to build/gds/CELL.gds with its ring frames in build/gds/CELL.rings.json, and its drawn netlist to build/drawn/CELL.spice, which sign-off uses as the LVS schematic of the primitives. The block's cells are read from their xschem netlists by `badtile.schematic`, so a size changed in a schematic changes the layout.
