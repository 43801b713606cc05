from rove_sense.kernel.geometry import fit, grow, union


def test_union_takes_the_outer_edges_in_either_order():
    first, second = (0, 0, 1, 1), (2, -1, 3, 0.5)
    assert union(first, second) == union(second, first) == (0, -1, 3, 1)


def test_fit_counts_whole_cuts(rules):
    assert fit(0.165, 0.17, 0.17, rules) == []
    assert fit(0.17, 0.17, 0.17, rules) == [0]
    assert fit(0.505, 0.17, 0.17, rules) == [0.165]
    assert fit(0.51, 0.17, 0.17, rules) == [0.0, 0.34]


def test_fit_centres_on_the_grid(rules):
    offsets = fit(0.3, 0.17, 0.17, rules)
    assert offsets == [0.065]
    assert all(rules.on_grid(offset) for offset in fit(1.237, 0.17, 0.17, rules))


def test_grow_moves_every_edge():
    assert grow((0, 0, 1, 2), 0.5) == (-0.5, -0.5, 1.5, 2.5)
