"""Tables and waveforms written as ngspice's wrdata writes them, for the measurement scripts'
tests."""

import numpy as np
import pytest

NBITS = 21


def write_named(path, columns):
    """wrdata with wr_singlescale and wr_vecnames: a line of names, then one column each."""
    names = list(columns)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.column_stack([np.asarray(columns[n], dtype=float) for n in names]),
                   fmt="%.12g")


def write_pairs(path, scale, vectors):
    """wrdata without wr_singlescale: the scale beside every vector, no names."""
    scale = np.atleast_1d(np.asarray(scale, dtype=float))
    columns = []
    for v in vectors:
        columns += [scale, np.atleast_1d(np.asarray(v, dtype=float))]
    np.savetxt(path, np.column_stack(columns), fmt="%.12g")


def selection(t, rows, vddd, prefix="s", change=-1.7e-9):
    """Selection pins PREFIX a/b BIT at the rows' sel_a and sel_b, each row's bits taking
    their level change seconds after its t_edge_ns."""
    columns = {}
    for sub in ("a", "b"):
        for bit in range(NBITS):
            v = np.zeros_like(t)
            for r in rows:
                on = (int(r[f"sel_{sub}"]) >> bit) & 1
                v[t >= float(r["t_edge_ns"]) * 1e-9 + change] = vddd * on
            columns[f"v({prefix}{sub}{bit})"] = v
    return columns


def figures(text):
    """Figures printed as 'name = number', in order, as (name, value) pairs."""
    found = []
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.isidentifier():
            found.append((name, float(value)))
    return found


def figure(text, name):
    values = [v for n, v in figures(text) if n == name]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def runner(main, capsys):
    """A measurement's main, returning what it printed."""
    def go():
        main()
        return capsys.readouterr().out
    return go


def refused(main, capsys, why, figure=None):
    """main must stop with a non-zero code, print no figure (or not the one named) and give
    why on stderr."""
    with pytest.raises(SystemExit) as stop:
        main()
    assert stop.value.code != 0
    out, err = capsys.readouterr()
    if figure:
        assert figure not in out
    else:
        assert figures(out) == []
    assert why in err
