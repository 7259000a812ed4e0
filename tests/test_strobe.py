from murva import strobe


def test_strobe_code_mapping_moves_one_selector_at_a_boundary():
    end_even = strobe.strobe_controls(6 * strobe.WEIGHTS + 15)
    start_odd = strobe.strobe_controls(7 * strobe.WEIGHTS)
    assert end_even["sel_odd"] == start_odd["sel_odd"]
    assert end_even["sel_even"] != start_odd["sel_even"]
    assert bin(start_odd["wb"]).count("1") == 16
    assert bin(end_even["wb"]).count("1") == 15
    assert strobe.strobe_controls(0) == strobe.tap_controls(0)
