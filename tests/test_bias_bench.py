import re

import pytest

from conftest import ROOT

CDL = ROOT / "cells" / "cml_bias.cdl.in"
BENCH = ROOT / "benches" / "bias.sp"
REVIEW = ROOT / "benches" / "review" / "bias_headroom.inc"


def cdl_triples(text):
    triples = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].upper().startswith("X") and fields[5].lower() == "npn13g2":
            triples.add(tuple(field.lower() for field in fields[1:4]))
    if not triples:
        raise ValueError("no npn13G2 in the netlist")
    return triples


def bench_triples(text):
    lists = {}
    for name in ("col", "bas", "emi"):
        match = re.search(rf"^set {name} = \( (.+) \)$", text, re.M)
        if not match:
            raise ValueError(f"no {name} list in the bench")
        lists[name] = [net.replace("xbias.", "").replace("zero", "gnd") for net in match.group(1).split()]
    if len({len(values) for values in lists.values()}) != 1:
        raise ValueError("the col, bas and emi lists differ in length")
    return set(zip(lists["col"], lists["bas"], lists["emi"]))


@pytest.mark.parametrize("deck", [BENCH, REVIEW], ids=lambda path: path.name)
def test_the_deck_reads_every_kind_of_npn13g2_of_the_cell(deck):
    assert bench_triples(deck.read_text()) == cdl_triples(CDL.read_text())


def test_a_device_the_bench_does_not_read_is_found():
    text = CDL.read_text().replace(".ENDS", "XQNEW GND N X VEE npn13G2 Nx=1\n.ENDS")
    assert bench_triples(BENCH.read_text()) != cdl_triples(text)


def test_a_bench_without_its_lists_is_refused():
    with pytest.raises(ValueError, match="no emi list"):
        bench_triples(re.sub(r"^set emi = .*$", "", BENCH.read_text(), flags=re.M))
    with pytest.raises(ValueError, match="no npn13G2"):
        cdl_triples("* empty\n")
