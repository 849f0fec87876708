# mixvth_retarget

SKY130 standard cells for dual-rail four-phase logic, and the Python retargeter
that moves them from 2.72 um rows into a 12-track, 4.08 um template while giving
each transistor a threshold type from its state in the spacer phase.
`doc/generator.md` describes the source cell generator and `doc/design_review.rst`
the review findings with their fixes and tests.

## Commands

| command | what it does |
| --- | --- |
| `make` | the main job: rule table, cell layouts, LEF and Verilog views, and a summary of cell sizes |
| `make check` | the tests: unit tests, the main job, and `signoff run` on every library configuration |

`make gds LIB=mv272` stops at the layouts. `make update-views` copies freshly
built LEF and Verilog over the committed ones.

## Tools we need

- `signoff`, the project's sign-off command. Its last line is the verdict, and
  only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is listed in `signoff/pending`.
- Python 3.11 with the `klayout` module, Magic, Netgen, ngspice and KLayout on
  `PATH`, and the sky130A kit under `$PDK_ROOT`.

`.ci/run` installs the Python packages into `build/venv` and runs `make check`.
