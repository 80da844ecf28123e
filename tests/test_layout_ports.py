import importlib.util
import warnings
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "farl_core.py"
TAPS = ["w_p043", "w_p039", "w_p017", "w_0", "w_n097", "w_n318"]
PORTS = ["vdd", "vss", "pg", "pg_amp", "va", "v0ref", *TAPS]
# the span DAC's net, labelled where its bus ends, not run to the top
TRIM_PORTS = ["nd"]
MET3_LABEL = (70, 5)

# nets that sit on vdd or a fixed VSG below it, and nets that must stay clear of them
FOLLOWS_VDD = {"vdd", "pg", "pg_amp", "pcas", "x1", "psg", "l1", "l2", "m1", "m2", "ps", "pds", "pr", "pv"}
QUIET = {"va", "vb", "v0ref", "vq", *TAPS}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("farl_core_ports", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    layout = module.build()
    path = tmp_path_factory.mktemp("gds") / "farl_core.gds"
    module.write(layout, path)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        library = gdstk.read_gds(str(path))
    top = library.top_level()
    assert [cell.name for cell in top] == ["farl_core"]
    return layout, top[0]


def order_problems(order):
    problems = []
    for net in ("va", "vb"):
        if order.count(net) != 1:
            problems.append(f"{net} has {order.count(net)} buses")
    if problems:
        return problems

    def neighbours(net):
        index = order.index(net)
        return (order[index - 1] if index > 0 else None,
                order[index + 1] if index + 1 < len(order) else None)

    if sorted(neighbours("va"), key=str) != sorted(neighbours("vb"), key=str):
        problems.append(f"va between {neighbours('va')}, vb between {neighbours('vb')}")

    # between any net that follows vdd and any quiet net stands a vss bus
    last = None
    for net in order:
        if net == "vss":
            last = None
        elif net in FOLLOWS_VDD or net in QUIET:
            kind = net in FOLLOWS_VDD
            if last is not None and last[1] != kind:
                problems.append(f"no vss between {last[0]} and {net}")
            last = (net, kind)
    return problems


def test_only_ports_labelled(built):
    _, cell = built
    found = sorted(label.text for label in cell.labels)
    assert found == sorted(PORTS + TRIM_PORTS)
    assert all((label.layer, label.texttype) == MET3_LABEL for label in cell.labels)


def test_only_ports_reach_the_top(built):
    layout, cell = built
    slots = {round(x, 3): net for net, x, _ in layout.bus_slots}
    reaching = set()
    for polygon in cell.polygons:
        (x0, _), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == (70, 20) and y1 >= layout.bus_top - 1e-3:
            reaching.add(slots.get(round((x0 + x1) / 2, 3), f"met3 at x={x0:.2f}"))
    assert reaching == set(PORTS)

    # every port's label sits at the top of its own bus, a trim net's on its bus's top track
    for label in cell.labels:
        x, y = label.origin
        assert slots.get(round(x, 3)) == label.text
        if label.text in TRIM_PORTS:
            assert abs(y - max(t for t, _, _ in layout.tracks[label.text])) < 1e-3
        else:
            assert abs(y - layout.bus_top) < 1e-3


def test_bus_order(built):
    layout, _ = built
    order = [net for net, _, _ in layout.bus_slots]
    assert order_problems(order) == []


def test_order_check_catches_alphabetical():
    nets = ["f1", "pcas", "va", "vb", "vdd", "w_0", "x1"]
    assert order_problems(nets)
    assert order_problems(["vss", "va", "vss", "vb", "vss", "w_0", "x1"]) == ["no vss between w_0 and x1"]
    assert order_problems(["vss", "va", "vss", "vb", "vss", "w_0", "vss", "x1"]) == []
