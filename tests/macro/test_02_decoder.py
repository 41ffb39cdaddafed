"""Level 2: row decoder of every port as assembled (predecoders + final gates/wordline
drivers, connected by the macro description's own nets), at switch level: for every address
exactly the addressed wordline is high while the enable is high, and none while it is low.
A planted fault (two rows' decoder inputs swapped) must fail."""
from dataclasses import replace

import pytest

from flenbit.macro import assembly as A
from flenbit.macro.logic import evaluate


def wordlines(m, port, addr, en):
    t = port.tag.lower()
    nets = {f"{t}a_{i}": (addr >> i) & 1 for i in range(m.abits)}
    nets[f"{t}wlen"] = en
    insts = [i for i in m.insts if i.port == port.tag and i.group in ("predec", "row")]
    insts.sort(key=lambda i: i.group != "predec")      # predecoders first
    for inst in insts:
        lf = m.leaves[inst.cell]
        conn = inst.nets
        ins = {pin: nets[net] for pin, net in conn.items()
               if net in nets and pin not in ("VDD", "VSS")}
        ins.update({pin: 1 if net == "VDD" else 0 for pin, net in conn.items()
                    if net in ("VDD", "VSS") and pin not in ("VDD", "VSS")})
        v = evaluate(lf, ins)
        for pin, net in conn.items():
            if pin not in ins and pin in v and pin not in ("VDD", "VSS"):
                nets[net] = v[pin]
    return [nets[f"{t}wl_{r}"] for r in range(m.rows)]


def check(m):
    bad = []
    for p in m.ports:
        for a in range(m.rows):
            for en in (0, 1):
                wl = wordlines(m, p, a, en)
                exp = [int(en and r == a) for r in range(m.rows)]
                if wl != exp:
                    bad.append((p.tag, a, en, wl))
    return bad


@pytest.mark.parametrize("rows", [4, 8, 16])
def test_decoder_one_hot(rows):
    m = A.build("8t_1w1r", rows, 4)
    assert check(m) == []


def test_planted_swapped_rows_fail():
    m = A.build("8t_1w1r", 8, 4)
    rd = [i for i in m.insts if i.group == "row" and i.port == "R"]
    a, b = rd[1], rd[2]
    wa, wb = a.nets["WL"], b.nets["WL"]
    swap = {a.name: replace(a, conns=tuple((p, wb if p == "WL" else n) for p, n in a.conns)),
            b.name: replace(b, conns=tuple((p, wa if p == "WL" else n) for p, n in b.conns))}
    m.insts = [swap.get(i.name, i) for i in m.insts]
    assert check(m) != []
