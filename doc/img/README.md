`ramp_tt.png` is made by `python3 -m hoofold.plot tests/cases/ramp_tt_record.csv doc/img/ramp_tt.png`
from the tt ramp record of the first landing's CI run (schematic, first-cut track-and-hold
and ring), which the ramp bench writes as `ramp_record.csv`.

`trim_preamp_layout.png` is made by `$PYTHON_EXE layout/render.py build/layout/trim_preamp.gds
doc/img/trim_preamp_layout.png` after `make layout`.
