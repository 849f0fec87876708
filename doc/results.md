# Results

Figures of the built libraries that `signoff` reports or that we measure beside
it. Each table names the commit and the command that made it.

## Area of the 12-track cells

The retargeter keeps every cell's width and moves it from a 2.72 um row into a
4.08 um row, so each mv12t cell has 1.5 times the area of its mv272 source. The
widths come from the summary of `make gds LIB=mv12t` at commit 92cbde1, and the
mv12t areas are the `CELL.area_um2` figures of `signoff run signoff/mv12t.toml`
at that commit.

| cell | mv272 width (um) | mv272 area (um²) | mv12t width (um) | mv12t area (um²) | ratio |
| --- | --- | --- | --- | --- | --- |
| INV_1 | 1.380 | 3.754 | 1.380 | 5.630 | 1.50 |
| AND2_MT | 2.300 | 6.256 | 2.300 | 9.384 | 1.50 |
| MUX2_TG | 4.600 | 12.512 | 4.600 | 18.768 | 1.50 |
| EBUFN_2 | 5.520 | 15.014 | 5.520 | 22.522 | 1.50 |
| TAP | 0.460 | 1.251 | 0.460 | 1.877 | 1.50 |
| FILL | 0.460 | 1.251 | 0.460 | 1.877 | 1.50 |

Section 4.4 of "Leakage Power Reduction Method for Dual-Rail Four-Phase
Asynchronous Circuits Using Multi-Vth Transistors" gives 1.64 times the area for
a mixed-threshold AND against an all-low one in 90 nm. That figure compares two
threshold plans in one row. Ours compares two row heights with one plan, since
the mv12t cells keep their source types until the remap of issue 11. The
compaction of issue 19 may narrow cells below their source width.

## Not measured yet

The spacer leakage and evaluation delay of each MT cell against its all-low
variant, the comparison with the kit's cells, the `make ff` record and the
2.72 um feasibility table need the remap, the compactor and the mv12t Liberty.
`signoff/pending` lists them under `plan:study:results`.
