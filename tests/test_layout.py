# Peaking stage layout rules

import importlib.util
import sys
from collections import Counter
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout/ctle_stage.py"


@pytest.fixture(scope="module")
def stage():
    spec = importlib.util.spec_from_file_location("ctle_stage_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def drawn(stage):
    print("layout: placing the rows and running the stubs")
    channels = stage.channel_nets()
    heights = stage.draw_rows(channels)
    spans, stubs = stage.draw_stubs(heights)
    spines = stage.draw_tracks(heights, spans)
    return channels, heights, spans, stubs, spines


def test_every_schematic_device_is_placed_exactly_once(stage, drawn):
    expected = Counter()
    for name, (model, nets, params) in stage.SCHEMATIC.items():
        expected.update(stage.devices(name))
    rows = Counter(device for _, center, pairs in stage.ROWS for device in stage.row_devices(center, pairs))
    print(f"layout: {sum(expected.values())} devices in the schematic, {sum(rows.values())} in the rows")
    assert rows == expected
    assert sorted(stage.placed) == sorted(expected)


def test_partner_names_the_other_half(stage):
    print("layout: n1p pairs with n1n, xgf.ein with xgf.eip, and a single net has none")
    assert stage.partner("n1p") == "n1n"
    assert stage.partner("outn") == "outp"
    assert stage.partner("xgf.ein") == "xgf.eip"
    assert stage.partner("xg2.tail") is None
    assert stage.partner("vcc") is None


def test_each_pair_sits_on_adjacent_tracks_between_shields(stage, drawn):
    channels = drawn[0]
    pairs = 0
    for index, tracks in enumerate(channels):
        for position, track in enumerate(tracks):
            if not track.endswith("p") or stage.partner(track) not in tracks:
                continue
            pairs += 1
            assert tracks[position - 1] == stage.partner(track), f"channel {index}: {track} apart from its partner"
            assert tracks[position - 2].startswith("gnd#"), f"channel {index}: no shield above {track}"
            assert tracks[position + 1].startswith("gnd#"), f"channel {index}: no shield below {track}"
    print(f"layout: {pairs} pairs, each between two shields")
    assert pairs >= 20


def test_loop_tracks_keep_anti_phase_nets_behind_a_shield(stage, drawn):
    loop = drawn[0][1]
    print("layout: channel 1 holds", " ".join(loop))
    for first, second in (("n1p", "n2n"), ("n1n", "n2p"), ("n2p", "outn"), ("n2n", "outp")):
        low, high = sorted((loop.index(first), loop.index(second)))
        assert any(track.startswith("gnd#") for track in loop[low + 1:high]), f"{first} and {second} unshielded"


def test_loop_tracks_are_spaced_wider(stage, drawn):
    heights = drawn[1][1]
    print("layout: the loop nodes sit 1.1 um from each neighbour, other tracks 0.7 um")
    assert heights["n1n"] - heights["n1p"] == pytest.approx(stage.TRACK + stage.LOOP_GAP)
    assert heights["gnd#1"] - heights["n1n"] == pytest.approx(stage.TRACK + stage.LOOP_GAP)
    channel = drawn[1][2]
    assert channel["c1n"] - channel["c1p"] == pytest.approx(stage.PITCH)


def test_pair_tracks_cover_mirrored_spans(stage, drawn):
    channels, heights, spans, stubs, spines = drawn
    checked = 0
    for index, tracks in enumerate(heights):
        for track in tracks:
            if track.endswith("p") and stage.partner(track) in tracks:
                low, high = stage.track_span(index, track, tracks, spans, spines)
                other = stage.track_span(index, stage.partner(track), tracks, spans, spines)
                assert other == pytest.approx((-high, -low)), f"channel {index}: {track} {(low, high)} {other}"
                checked += 1
    print(f"layout: {checked} pairs of tracks cover mirrored spans")
    low, high = stage.track_span(3, "e1p", heights[3], spans, spines)
    outer = max(abs(x) for x in spans[(3, "e1n")])
    assert low == pytest.approx(-outer) and high >= 12


def test_pair_spines_are_mirrored(stage, drawn):
    spines = drawn[4]
    print("layout: the emitter nets, fp and fn need no spine")
    for net in stage.LOCAL + ("fp", "fn"):
        assert net not in spines, net
    for net, xs in spines.items():
        if net.endswith("p") and stage.partner(net) in spines:
            assert xs == pytest.approx([-x for x in spines[stage.partner(net)]]), net


def test_drawn_stubs_keep_the_metal3_space(stage, drawn):
    channels, heights, spans, stubs, spines = drawn
    clashes = stage.check_stubs(stubs)
    print(f"layout: {len(stubs)} stubs, {len(clashes)} clashes")
    assert clashes == []


def test_stub_check_finds_a_clash_at_either_order(stage):
    print("layout: two nets 0.3 um apart clash in either order, one net or 0.5 um apart does not")
    half = stage.STUB / 2
    near = [(0.0, 0.0, 5.0, "a", "x1", half), (0.3, 1.0, 6.0, "b", "x2", half)]
    assert len(stage.check_stubs(near)) == 1
    assert len(stage.check_stubs(near[::-1])) == 1
    assert stage.check_stubs([near[0], (0.3, 1.0, 6.0, "a", "x2", half)]) == []
    assert stage.check_stubs([near[0], (0.5, 1.0, 6.0, "b", "x2", half)]) == []
    landing = (0.45, 2.0, 2.4, "b", "spine", 0.2)
    assert len(stage.check_stubs([near[0], landing])) == 1
    assert stage.check_stubs([near[0], (0.45, 5.5, 5.9, "b", "spine", 0.2)]) == []
    assert stage.check_stubs([near[0], (0.55, 2.0, 2.4, "b", "spine", 0.2)]) == []


def test_emitter_nets_stay_in_the_channel_under_the_emitters_row(stage, drawn):
    channels, heights, spans, stubs, spines = drawn
    emitters = next(k for k, row in enumerate(stage.ROWS) if row[0] == "emitters")
    for net in stage.LOCAL:
        used = sorted(channel for channel, name in spans if name == net)
        print(f"layout: {net} in channels {used}")
        assert used == [emitters + 1], net
    below = heights[emitters + 1]
    assert below["e1n"] - below["e1p"] == pytest.approx(stage.TRACK + stage.LOCAL_GAP)
    assert min(y for track, y in below.items() if stage.net_of(track) != "gnd") == below["e1p"]


def test_spread_locals_names_a_net_in_two_channels(stage):
    print("layout: a local net in two channels is reported in either order, one channel or none is not")
    assert stage.spread_locals({"e1p": [3], "e1n": [3], "xgf.eip": [3, 7]}) == ["xgf.eip in channels [3, 7]"]
    assert stage.spread_locals({"e1n": [7, 3]}) == ["e1n in channels [7, 3]"]
    assert stage.spread_locals({"e1p": [3], "xgf.ein": [3]}) == []
    assert stage.spread_locals({}) == []
    assert stage.spread_locals({"xg2.tail": [3, 4]}) == []
