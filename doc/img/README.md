`ramp_tt.png` is made by `python3 -m hoofold.plot tests/cases/ramp_tt_record.csv doc/img/ramp_tt.png`
from the tt ramp record of the first landing's CI run (schematic, first-cut track-and-hold
and ring), which the ramp bench writes as `ramp_record.csv`.

`trim_preamp_layout.png` is made by `$PYTHON_EXE layout/render.py build/layout/trim_preamp.gds
doc/img/trim_preamp_layout.png` after `make layout`.

The datasheet's plots are made by `python3 -m hoofold.figures` from the output of the run
named with each:

- `spectrum_tt.png`: `python3 -m hoofold.figures spectrum build/bench/power-tt-sndr/power_codes.txt
  doc/img/spectrum_tt.png --cycles 31`, the 64-sample record of
  `python3 -m hoofold.bench power --corner tt --dir build/bench/power-tt-sndr` on ce73a1a
  (schematic cells, extracted trim_preamp).
- `trim_range.png`: `python3 -m hoofold.figures trim_range` on the logs of
  `python3 -m hoofold.bench trim_range --corner C` at tt, slow, cold and fast on 7caea30
  (the crossings at codes 0, 7, 8 and 15 of P0 to P7, extracted trim_preamp).
- `linearity_slow.png`: `python3 -m hoofold.figures linearity build/model/slow-s1/parameters.json
  doc/img/linearity_slow.png`, the model's 200 draws at slow from the parameters of
  `python3 -m hoofold.model --corner slow --seed 1 --jobs 3` on 0c43d7f.
