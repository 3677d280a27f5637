import numpy as np
import pytest

from hoofold import agreement, encoder
from hoofold.spice import SpiceError


@pytest.mark.parametrize("transition", [1, 3, 4, 27, 31, 32, 33, 35, 36, 59, 63])
def test_comparator_of_matches_the_encoder(transition):
    index, rises = agreement.comparator_of(transition)
    below, above = encoder.ideal_fine([transition - 1, transition])
    changed = np.nonzero(below != above)[0]
    assert changed.tolist() == [index]
    assert bool(above[index]) == rises


def test_bisection_takes_each_transition_in_turn():
    lines = agreement.bisection_control(Setup(), {31: (-20.0, -5.0), 32: (-5.0, 10.0)}, 5)
    text = "\n".join(lines)
    assert text.index("v(fine27)") < text.index("v(fine28)")
    assert text.count("let step = step + 1") == 2
    assert "alter vdiff dc = (low32 + high32)/4" in text
    assert lines[0] == "let low31 = -2.000000000e-02"


class Setup:
    vdd = 1.2


SHOWN = """n.xdut.xcomp5.xm1.nsg13_lv_nmos:
    model              = xdut.xcomp5.xm1:sg13g2_lv_nmos_psp
     delvto           -0.00137865
     factuo              0.999337
          w           1.99725e-06
          l           5.00574e-07
   nsmm_rsh             ?????????
n.xdut.xfront.xladder.xr3.nr1:
    model              = xdut.xfront.xladder.xr3:res_rppd
     delvto             ?????????
   nsmm_rsh             -0.262423
     nsmm_w              0.692838
     nsmm_l               2.36639
"""


def test_parse_draws_reads_both_kinds():
    draws = agreement.parse_draws(SHOWN)
    assert draws["n.xdut.xcomp5.xm1.nsg13_lv_nmos"] == {"delvto": -0.00137865, "factuo": 0.999337,
                                                         "w": 1.99725e-06, "l": 5.00574e-07}
    assert draws["n.xdut.xfront.xladder.xr3.nr1"] == {"nsmm_rsh": -0.262423, "nsmm_w": 0.692838, "nsmm_l": 2.36639}
    lines = agreement.copy_lines(draws, "n.xdut.xfront.")
    assert lines == ["alter n.xdut.xfront.xladder.xr3.nr1 nsmm_rsh = -0.262423",
                     "alter n.xdut.xfront.xladder.xr3.nr1 nsmm_w = 0.692838",
                     "alter n.xdut.xfront.xladder.xr3.nr1 nsmm_l = 2.36639"]


def test_garbled_draws_fail():
    with pytest.raises(SpiceError):
        agreement.parse_draws(SHOWN.replace("0.999337", "0.99x337"))
    with pytest.raises(SpiceError):
        agreement.copy_lines(agreement.parse_draws(SHOWN), "n.xdut.xcomp9.")
