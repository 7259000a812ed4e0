import json
import shutil
from pathlib import Path

import pytest

from murva import lane, prbs, spot

CASES = Path(__file__).resolve().parent / "cases"


# SCAN READING
def test_scan_map_reads_every_point():
    scan = spot.read_scan(CASES / "spot_diamond")
    assert scan.errors.shape == (41, 21)
    assert (scan.trained_delay, scan.trained_vref, scan.edge, scan.drive_code) == (20, 10, "rise", 45)
    # |d|/16 + |v|/8 <= 1 about (20, 10)
    assert scan.passing[20 + 16, 10] and not scan.passing[20 + 17, 10]
    assert scan.passing[20, 10 - 8] and not scan.passing[20, 10 - 9]
    assert scan.passing[28, 14] and not scan.passing[29, 14]


def test_missing_point_fails():
    with pytest.raises(spot.SpotError, match=r"1 points missing, the first \(23, 11\)"):
        spot.read_scan(CASES / "spot_missing_point")


def test_garbled_row_fails():
    with pytest.raises(spot.SpotError, match="not four integers"):
        spot.read_scan(CASES / "spot_garbled")


def test_missing_file_fails(tmp_path):
    with pytest.raises(spot.SpotError):
        spot.read_scan(tmp_path)
    shutil.copy(CASES / "spot_diamond" / "margin_scan.json", tmp_path)
    with pytest.raises(spot.SpotError):
        spot.read_scan(tmp_path)


def edited(tmp_path, change_rows=None, change_meta=None):
    for name in ("margin_scan.csv", "margin_scan.json"):
        shutil.copy(CASES / "spot_diamond" / name, tmp_path)
    if change_rows:
        path = tmp_path / "margin_scan.csv"
        path.write_text("\n".join(change_rows(path.read_text().splitlines())) + "\n")
    if change_meta:
        path = tmp_path / "margin_scan.json"
        meta = json.loads(path.read_text())
        change_meta(meta)
        path.write_text(json.dumps(meta))
    return tmp_path


@pytest.mark.parametrize("change", [
    lambda rows: ["delay,vref,bits,errors"] + rows[1:],            # header
    lambda rows: rows + [rows[5]],                                  # a point twice
    lambda rows: rows + ["41,0,256,0"],                             # outside the axes
    lambda rows: rows[:7] + ["0,6,256,300"] + rows[8:],             # more errors than bits
    lambda rows: rows[:7] + ["0,6,0,0"] + rows[8:],                 # no bits
])
def test_bad_rows_fail(tmp_path, change):
    with pytest.raises(spot.SpotError):
        spot.read_scan(edited(tmp_path, change_rows=change))


@pytest.mark.parametrize("change", [
    lambda meta: meta.pop("trained_vref_code"),
    lambda meta: meta.update(edge="both"),
    lambda meta: meta.update(trained_delay_code=60),
    lambda meta: meta.update(delay_codes="41"),
    lambda meta: meta.update(drive_code="45"),
])
def test_bad_description_fails(tmp_path, change):
    with pytest.raises(spot.SpotError):
        spot.read_scan(edited(tmp_path, change_meta=change))


def test_failing_trained_point_fails(tmp_path):
    def fail_trained(rows):
        return [("20,10,256,3" if row == "20,10,256,0" else row) for row in rows]
    scan = spot.read_scan(edited(tmp_path, change_rows=fail_trained))
    with pytest.raises(spot.SpotError, match="trained point"):
        spot.spot_box(scan)


# SPOT POINTS
def test_diamond_box():
    box = spot.spot_box(spot.read_scan(CASES / "spot_diamond"))
    assert box.extents == {"delay_low": 16, "delay_high": 16, "vref_low": 8, "vref_high": 8}
    # the corner (8, 4) from the centre lies on the diamond's edge; k = 36/64 reaches (9, 5)
    assert box.scale == 35 / 64
    assert box.delay == (12, 28) and box.vref == (6, 14)
    assert box.corners() == [(12, 6), (12, 14), (28, 6), (28, 14)]


def test_off_centre_box_in_both_orders():
    box = spot.spot_box(spot.read_scan(CASES / "spot_off_centre"))
    assert box.extents == {"delay_low": 8, "delay_high": 24, "vref_low": 4, "vref_high": 12}
    assert box.scale == 34 / 64
    assert box.delay == (6, 22) and box.vref == (4, 12)

    mirrored = spot.spot_box(spot.read_scan(CASES / "spot_off_centre_mirrored"))
    assert mirrored.extents == {"delay_low": 24, "delay_high": 8, "vref_low": 4, "vref_high": 12}
    assert mirrored.scale == 34 / 64
    assert mirrored.delay == (18, 34) and mirrored.vref == (4, 12)


def test_one_failing_point_inside_shrinks_the_box(tmp_path):
    def hole(rows):
        return [("25,12,256,1" if row == "25,12,256,0" else row) for row in rows]
    box = spot.spot_box(spot.read_scan(edited(tmp_path, change_rows=hole)))
    # (5, 2) from the centre fails: at k = 20/64 the box reaches 5 delay and 2 Vref codes
    assert box.delay == (16, 24) and box.vref == (8, 12)
    assert box.scale == 19 / 64


def test_spot_points_carry_the_scan_counts():
    _, points = spot.spot_points(spot.read_scan(CASES / "spot_off_centre"))
    assert [point["point"] for point in points] == spot.CORNER_NAMES
    assert [(point["delay_code"], point["vref_code"]) for point in points] == [(6, 4), (6, 12), (22, 4), (22, 12)]
    assert all(point["scan_errors"] == 0 and point["scan_bits"] == 256 for point in points)


# RESULTS
def lane_counts(rise_errors, fall_errors):
    return {"rise_errors": rise_errors, "rise_bits": 68, "fall_errors": fall_errors, "fall_bits": 69}


def rows_for(edge, lanes):
    scan = spot.read_scan(CASES / "spot_off_centre")
    scan.edge = edge
    _, points = spot.spot_points(scan)
    return spot.result_rows(scan, points, lanes, lambda delay, vref: (1e-20, None))


def test_results_judge_the_scanned_slicer_in_both_orders():
    lanes = {name: lane_counts(0, 0) for name in spot.CORNER_NAMES}
    lanes["high_delay_low_vref"] = lane_counts(3, 0)
    rise = rows_for("rise", lanes)
    assert [row["passed"] for row in rise] == ["yes", "yes", "no", "yes"]
    assert (rise[2]["lane_errors_scanned"], rise[2]["lane_bits_scanned"], rise[2]["lane_errors_other"]) == (3, 68, 0)

    fall = rows_for("fall", lanes)
    assert [row["passed"] for row in fall] == ["yes", "yes", "yes", "yes"]
    assert (fall[2]["lane_errors_scanned"], fall[2]["lane_bits_scanned"], fall[2]["lane_errors_other"]) == (0, 69, 3)


def test_results_keep_failed_and_missing_lanes():
    lanes = {name: lane_counts(0, 0) for name in spot.CORNER_NAMES[:2]}
    lanes[spot.CORNER_NAMES[2]] = {"error": "lane: ngspice failed: timestep too small"}
    rows = rows_for("rise", lanes)
    assert len(rows) == 4
    assert rows[2]["passed"] == "no" and "timestep" in rows[2]["note"]
    assert rows[3]["passed"] == "no" and rows[3]["note"] == "no lane result"


def test_results_refuse_garbled_counts():
    lanes = {name: lane_counts(0, 0) for name in spot.CORNER_NAMES}
    lanes["low_delay_low_vref"]["rise_errors"] = "0"
    with pytest.raises(spot.SpotError):
        rows_for("rise", lanes)
    lanes["low_delay_low_vref"] = dict(lane_counts(0, 0), rise_bits=0)
    with pytest.raises(spot.SpotError):
        rows_for("rise", lanes)


def test_results_file_names_its_generator(tmp_path):
    rows = rows_for("rise", {name: lane_counts(0, 1) for name in spot.CORNER_NAMES})
    path = tmp_path / "results.csv"
    spot.write_results(path, rows, "make spot-check")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by make spot-check")
    assert lines[1] == ",".join(spot.RESULT_COLUMNS)
    assert len(lines) == 6


# LANE AT GIVEN CODES
def test_slicer_errors_split_by_rxd_line():
    sent = prbs.prbs7(128, seed=0x5A)
    shift = -3
    received = [sent[index - shift] for index in range(96)]
    assert lane.slicer_errors(received, sent, shift) == {"rise_errors": 0, "rise_bits": 48, "fall_errors": 0,
                                                         "fall_bits": 48}

    # in time order a word is rxd3 rxd7 rxd1 rxd5 rxd2 rxd6 rxd0 rxd4: odd places are the rise slicer's
    rise_wrong = [bit ^ (index % 2) for index, bit in enumerate(received)]
    assert lane.slicer_errors(rise_wrong, sent, shift) == {"rise_errors": 48, "rise_bits": 48, "fall_errors": 0,
                                                           "fall_bits": 48}
    fall_wrong = [bit ^ (1 - index % 2) for index, bit in enumerate(received)]
    assert lane.slicer_errors(fall_wrong, sent, shift) == {"rise_errors": 0, "rise_bits": 48, "fall_errors": 48,
                                                           "fall_bits": 48}

    one_wrong = list(received)
    one_wrong[9] ^= 1
    one_wrong[16] ^= 1
    one_wrong[24] ^= 1
    assert lane.slicer_errors(one_wrong, sent, shift) == {"rise_errors": 1, "rise_bits": 48, "fall_errors": 2,
                                                          "fall_bits": 48}


def test_slicer_errors_count_only_overlapping_bits():
    sent = prbs.prbs7(40, seed=0x5A)
    received = [0] * 8 + list(sent[:32])
    counts = lane.slicer_errors(received, sent, 8)
    assert counts["rise_bits"] + counts["fall_bits"] == 32
    assert counts["rise_errors"] == counts["fall_errors"] == 0


def test_slicer_errors_refuse_bad_input():
    sent = prbs.prbs7(32, seed=0x5A)
    with pytest.raises(ValueError):
        lane.slicer_errors(list(sent[:20]), sent, 0)            # not whole words
    with pytest.raises(ValueError):
        lane.slicer_errors([2] + list(sent[1:16]), sent, 0)
    with pytest.raises(ValueError):
        lane.slicer_errors(list(sent[:16]), sent, 100)          # no overlap
    with pytest.raises(ValueError):
        lane.slicer_errors(list(sent[:16]), sent, 0.5)


TRAINED = lane.Codes(45, 40, 41, 176, 0)


def test_point_codes_move_one_slicer_and_the_delay():
    assert lane.point_codes(TRAINED, 150, 52, "rise") == lane.Codes(45, 52, 41, 150, 0)
    assert lane.point_codes(TRAINED, 150, 52, "fall") == lane.Codes(45, 40, 52, 150, 0)
    assert lane.point_codes(TRAINED, 150, 52, "fall", polarity=1) == lane.Codes(45, 40, 52, 150, 1)
    for bad in ((336, 40, "rise"), (10, 128, "rise"), (10, -1, "rise"), (10, 40, "both"), (True, 40, "rise")):
        with pytest.raises(ValueError):
            lane.point_codes(TRAINED, *bad)


def decks(codes):
    stimulus = lane.Stimulus(words=2)
    serial = prbs.prbs7(8 * stimulus.words, seed=stimulus.seed)
    aggressor = prbs.prbs15(64, seed=stimulus.aggressor_seed)
    return lane.lane_deck(codes, stimulus, serial, aggressor, 1.8, (28.0, 27.5))


def test_deck_at_the_trained_point_is_the_lane_deck():
    trained = decks(TRAINED)
    assert decks(lane.point_codes(TRAINED, 176, 40, "rise")) == trained

    moved = set(decks(lane.point_codes(TRAINED, 176, 41, "rise")).splitlines()) ^ set(trained.splitlines())
    assert moved and all(line.startswith("vvcode_r") for line in moved)
    moved = set(decks(lane.point_codes(TRAINED, 176, 40, "fall")).splitlines()) ^ set(trained.splitlines())
    assert moved and all(line.startswith("vvcode_f") for line in moved)
    moved = set(decks(lane.point_codes(TRAINED, 177, 40, "rise")).splitlines()) ^ set(trained.splitlines())
    assert moved and not any(line.startswith("vvcode") for line in moved)
