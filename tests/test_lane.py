from murva import lane


def test_every_characterisation_step_exists():
    for name in ("driver_currents", "reference_levels", "strobe_delays", "slicer_offsets", "calibrate",
                 "characterise", "choose_codes", "lane_deck", "measure_lane"):
        assert callable(getattr(lane, name)), name


def test_strobe_code_mapping_moves_one_selector_at_a_boundary():
    end_even = lane.strobe_controls(6 * lane.WEIGHTS + 15)
    start_odd = lane.strobe_controls(7 * lane.WEIGHTS)
    assert end_even["sel_odd"] == start_odd["sel_odd"]
    assert end_even["sel_even"] != start_odd["sel_even"]
    assert bin(start_odd["wb"]).count("1") == 16
    assert bin(end_even["wb"]).count("1") == 15
    assert lane.strobe_controls(0) == lane.tap_controls(0)
