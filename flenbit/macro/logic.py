"""Switch-level evaluation of a leaf's transistor list (no simulator): a net is 1 when a chain
of conducting devices joins it to VDD and none to VSS, 0 for the converse, 'X' for both (a
fight) and 'Z' for neither. NMOS conducts with its gate at 1, PMOS with its gate at 0. Used
by the leaf-level tests to prove each leaf's logic function from the very devices the
netlists and the layout are written from."""
from __future__ import annotations


def evaluate(leaf, inputs: dict, state: dict | None = None, iters: int = 20) -> dict:
    val = {"VDD": 1, "VSS": 0, **inputs, **(state or {})}
    fixed = {"VDD", "VSS", *inputs}
    nets = {n for d in leaf.devices for n in (d.d, d.s, d.g)}
    for _ in range(iters):
        on = []
        for d in leaf.devices:
            g = val.get(d.g)
            if (d.kind == "n" and g == 1) or (d.kind == "p" and g == 0):
                on.append((d.d, d.s))
        # connected components through conducting devices
        parent = {n: n for n in nets | {"VDD", "VSS"}}

        def find(x):
            while parent[x] != x:
                parent[x] = parent[parent[x]]
                x = parent[x]
            return x
        for a, b in on:
            parent[find(a)] = find(b)
        hi, lo = find("VDD"), find("VSS")
        new = dict(val)
        for n in nets - fixed:
            r = find(n)
            if r == hi and r == lo:
                new[n] = "X"
            elif r == hi:
                new[n] = 1
            elif r == lo:
                new[n] = 0
            else:
                new[n] = val.get(n, "Z") if state and n in state else "Z"
        if new == val:
            break
        val = new
    return val
