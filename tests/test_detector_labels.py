import re
from pathlib import Path

import pytest
from cases.extracted_quad import extracted_netlist

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "detector_quad"
CASES = Path(__file__).parent / "cases" / "detector_labels"

# Every inner net a bench or a study probes or drives, and the nets of the cascodes
PROBED = ([f"{kind}{index}" for kind in ("g", "gr", "d", "dr", "l", "lr") for index in range(1, 5)]
          + ["vb", "db", "x", "vc", "vn"])
INNER = re.compile(r"xdut\.(\w+)(\{\$\w+\})?", re.IGNORECASE)


def bench_names(folder=BENCHES):
    """Inner net names the decks use, with a foreach's {$index} (or any loop name) taken over the four detectors."""
    names = set()
    for deck in sorted(Path(folder).glob("*.sp")):
        for name, indexed in INNER.findall(deck.read_text()):
            names.update(f"{name}{index}".lower() for index in range(1, 5)) if indexed else names.add(name.lower())
    return names


def node_names(netlist):
    """Whole node names of a flat netlist: the terminals of its elements and the ports."""
    path = Path(netlist)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    nodes = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nodes.update(word.lower() for word in words[2:])
        elif words[0][0] in "XxRrCc":
            nodes.update(word.lower() for word in words[1:] if "=" not in word)
    if not nodes:
        raise ValueError(f"{path} holds no element")
    return nodes


def missing(names, netlist):
    return sorted(set(names) - node_names(netlist))


def test_benches_probe_only_nets_the_list_names():
    assert bench_names() <= set(PROBED), sorted(bench_names() - set(PROBED))


def test_every_probed_net_is_named_in_the_extracted_quad():
    assert missing(PROBED, extracted_netlist()) == []


def test_a_name_missing_from_the_netlist_is_found():
    assert missing(["d1", "g1", "gr1", "dr1"], CASES / "extracted.spice") == ["dr1", "gr1"]


def test_a_piece_of_a_net_is_not_its_name():
    # d1__a_n2220_12466t4 is a piece of d1, and only the plain name is the labelled node
    assert "d1__a_n2220_12466t4" in node_names(CASES / "extracted.spice")
    assert missing(["d1"], CASES / "extracted.spice") == []
    assert missing(["d"], CASES / "extracted.spice") == ["d"]


def test_foreach_names_expand_over_the_detectors(tmp_path):
    (tmp_path / "probe.sp").write_text("probe\n.control\nforeach index 1 2 3 4\n"
                                       "print v(xdut.gr{$index}) v(xdut.vb) v(xdut.g{$other})\nend\n.endc\n.end\n")
    assert bench_names(tmp_path) == {"gr1", "gr2", "gr3", "gr4", "vb", "g1", "g2", "g3", "g4"}


@pytest.mark.parametrize("text", [None, "* nothing but a title\n"])
def test_missing_or_empty_netlist_fails(tmp_path, text):
    path = tmp_path / "extracted.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises((FileNotFoundError, ValueError)):
        node_names(path)
