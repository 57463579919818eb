# livote

livote is a library of self-voting triple-modular-redundancy flip-flops for the IHP SG13G2 kit (ihp-sg13g2 0.3.0). The cells are one-row transistor-level cells that abut the kit's `sg13g2_stdcell` cells. Each is drawn from a stick source by the project's own grid router, written in Rust, and is delivered with the views a digital flow needs.

This landing holds the two majority voters. The flip-flops, the characteriser and the FIFO follow, and everything not built yet is listed in `signoff/pending`.

| cell | function | pins | size | area |
|---|---|---|---|---|
| livote_maj3_x1 | Y = majority(A, B, C), mirror AND-NOR stage and output inverter | A B C Y | 16 sites, 7.68 x 3.78 um | 29.03 um2 |
| livote_maj3n_x1 | Y = majority(A, B, C), three NAND2 and one NAND3 | A B C Y | 22 sites, 10.56 x 3.78 um | 39.92 um2 |

## Building and testing

    make          # route every cell: build/gds/<cell>.gds and build/lef/<cell>.lef
    make views    # copy the built LEF into the committed lef/
    make test     # cargo test, the script tests, and signoff run signoff/livote.toml

You need Rust (cargo), ngspice, KLayout's Python module in `$PYTHON_EXE`, the kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. `make test` fails when the signoff verdict is FAIL or ERROR. Only a last line of `SIGNOFF PASS` is signed off. A verdict of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, so the library is not signed off while that list holds a row. `.ci/run` installs what CI needs and runs `make test`.

GDS files stay in `build/` and are not committed. The LEF files in `lef/` are committed, and signoff's rebuilt check fails when they differ from the ones `make` has just built. After a change to a cell or to the generator, run `make views` and commit the new LEF.

## Stick sources

A cell starts as `cells/<cell>.sticks`. Each `col` line places one gate on the 0.48 um site grid, with a PMOS and an NMOS device under it:

    cell livote_maj3_x1
    sites 16
    output Y
    input A B C
    nets YB XAB XBC XCA QAB QBC QCA
    #    x     gate  P left  right  width  N left  right  width  shared
    col  0.96  YB    Y       VDD    1.12   Y       VSS    0.74   pn

The last field says which rows share their right-hand diffusion with the next column (`-`, `p`, `n` or `pn`). Shared diffusion must carry the same net and width on both sides. Unshared neighbours need 1.92 um between their gates for the diffusion break (Act.b). VDD and VSS are always present. Widths must lie between 0.51 and 0.96 um for NMOS and between 0.51 and 1.24 um for PMOS, so that each device holds a contact and keeps its gate 0.30 um inside the implant edges (pSD.i, pSD.j). Every error names the file, the line and the problem.

The schematic `cells/<cell>.cdl` is written from the circuit, apart from the layout, with the kit's devices `sg13_lv_nmos` and `sg13_lv_pmos`.

## Layout generation

The row template (rail width, NWell and pSD edges, tie diffusion and tie contacts) is measured from the kit's `sg13g2_stdcell.gds` each time a cell is built. `klayout/measure_template.py` measures the same template with KLayout, and its output is kept in `tests/fixtures/kit_template.txt` to test the Rust reader against.

Gates are contacted on the 1.68 um track, NMOS diffusion on 0.84 um and PMOS diffusion on 2.94 um. The router connects every net on a grid of six horizontal Metal1 tracks (0.84 to 2.94 um, 0.42 um pitch) and vertical Metal1 on every site column. Metal2 runs only horizontally on those tracks, only for nets that are no pin, and never above a pin's Metal1, so that a block router can land Via1 on any pin. Nets are routed in a fixed order with A* search, and contested nodes are ripped up and rerouted with rising cost for at most 40 passes. A cell that cannot be routed is an error that names the open nets, and no GDS or LEF is written for it. Pieces of metal under M1.d (0.09 um2) or M2.d (0.144 um2) are padded while keeping M1.b and M2.b to other nets.
