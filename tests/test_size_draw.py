# ------------------------------------------------------------------------------
# test_size_draw.py    random library sizes that the generators accept
# ------------------------------------------------------------------------------

import pytest

from diorite import cells
from diorite.study import size_draw


@pytest.mark.parametrize("seed", [1, 18])
def test_every_drawn_name_is_accepted(seed):
    names = size_draw.draw(14, seed)
    assert len(set(names)) == 14
    assert [cells.from_name(name).name for name in names] == names


def test_each_generator_takes_its_turn():
    names = size_draw.draw(len(size_draw.DRAWS), 5)
    kinds = [next(prefix for prefix in cells.GENERATORS if name.startswith(prefix + "_")) for name in names]
    assert kinds == ["rf_nmos", "guard_ring", "rppd_array", "mirror", "cmim_array",
                     "pair_common_centroid", "pair_interdigitated"]


def test_same_seed_draws_the_same_sizes():
    assert size_draw.draw(7, 18) == size_draw.draw(7, 18)
