"""Known answers for the measurements written into the bench decks."""
import math

import pytest

from benchmeasure import CASES, run_measure


def figures_of(bench, case, **params):
    figures, ok, log = run_measure(bench, case, params)
    print(f"{bench} on {case} {params}: {figures}")
    assert ok, log[-2000:]
    return figures


# response: f0 ratio, Q and attenuation
def test_response_ideal():
    fig = figures_of("response", "response_standin")
    assert fig["ratio_error_pct"] < 0.05
    assert fig["q_error_pct"] < 0.05
    assert fig["atten_10f0_db"] == pytest.approx(40.0, abs=0.1)
    assert fig["f0_n8"] == pytest.approx(200e3, rel=1e-3)


def test_response_planted_f0_error():
    fig = figures_of("response", "response_standin", f0_code=3, f0_pct=1)
    assert fig["ratio_error_pct"] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(2, 1), (1, 2)])
def test_response_worst_f0_in_both_orders(first, second):
    fig = figures_of("response", "response_standin",
                     f0_code=1, f0_pct=first, f0_code2=6, f0_pct2=-second)
    assert fig["ratio_error_pct"] == pytest.approx(2.0, abs=0.06)


@pytest.mark.parametrize("first, second", [(5, 3), (3, 5)])
def test_response_worst_q_in_both_orders(first, second):
    fig = figures_of("response", "response_standin",
                     q_code=2, q_pct=first, q_code2=5, q_pct2=-second)
    assert fig["q_error_pct"] == pytest.approx(5.0, abs=0.1)


def test_response_f0_at_one_reads_in_every_ratio():
    fig = figures_of("response", "response_standin", f0_code=0, f0_pct=-3)
    assert fig["ratio_error_pct"] == pytest.approx(100 * (1 / 0.97 - 1), abs=0.06)


def test_response_fails_without_a_minus_90_degree_point():
    figures, ok, _ = run_measure("response", "response_first_order")
    print(f"first-order stand-in: ok={ok} {figures}")
    assert not ok or "ratio_error_pct" not in figures


# system: passband gain
@pytest.mark.parametrize("gain, expected_db", [(1.0, 0.0), (0.5, -6.0206), (0.97, -0.2646)])
def test_system_gain(gain, expected_db):
    fig = figures_of("system", "system_standin", gain=gain)
    assert fig["passband_gain_db"] == pytest.approx(expected_db, abs=0.005)
    assert fig["header_drop_mv"] == pytest.approx(5.0, abs=0.05)


def test_system_inverted_output_shows_in_phase():
    fig = figures_of("system", "system_standin", gain=-1)
    assert abs(fig["passband_phase_deg"]) == pytest.approx(180.0, abs=0.5)
    fig = figures_of("system", "system_standin", gain=1)
    assert fig["passband_phase_deg"] == pytest.approx(0.0, abs=0.5)


def test_system_headroom_known_answer():
    fig = figures_of("system", "system_standin")
    for half in ("n1_nmos", "n1_pmos", "n3_nmos", "n3_pmos"):
        assert fig[f"head_{half}_mv"] == pytest.approx(500.0, abs=1.0)
    assert fig["head_out_nmos_mv"] == pytest.approx(150.0, abs=1.0)
    assert fig["head_out_pmos_mv"] == pytest.approx(150.0, abs=1.0)
    assert fig["zleg_headroom_mv"] == pytest.approx(150.0, abs=1.0)


@pytest.mark.parametrize("nlow, plow, expected", [(0.7, 1.05, 50.0), (0.75, 1.1, 50.0)])
def test_system_headroom_worst_in_both_orders(nlow, plow, expected):
    fig = figures_of("system", "system_standin", nlow=nlow, plow=plow)
    assert fig["zleg_headroom_mv"] == pytest.approx(expected, abs=1.0)


def test_system_headroom_fails_without_a_mirror_drain():
    circuit = (CASES / "system_standin.cir").read_text()
    assert "VBDN3 BDN3" in circuit
    figures, ok, _ = run_measure("system", "system_no_drain")
    print(f"system without a mirror drain: ok={ok} {figures}")
    assert not ok or "zleg_headroom_mv" not in figures


# wake: settling and start-up
def test_wake_known_times():
    fig = figures_of("wake", "wake_standin")
    assert fig["settle_us"] == pytest.approx(1.0 + math.log(100), abs=0.02)
    assert fig["start_us"] == pytest.approx(0.3 * math.log(6), abs=0.01)
    assert fig["release_us"] == pytest.approx(1.0025, abs=0.005)


@pytest.mark.parametrize("err_a, tau_a, err_b, tau_b",
                         [("30m", "0.3u", "20m", "0.2u"), ("20m", "0.2u", "30m", "0.3u")])
def test_wake_worst_follower_in_both_orders(err_a, tau_a, err_b, tau_b):
    fig = figures_of("wake", "wake_standin", err_a=err_a, tau_a=tau_a, err_b=err_b, tau_b=tau_b)
    assert fig["start_us"] == pytest.approx(0.3 * math.log(6), abs=0.01)


def test_wake_slow_bias_sets_start():
    fig = figures_of("wake", "wake_standin", tau_bias="0.25u")
    assert fig["start_us"] == pytest.approx(0.25 * math.log(20), abs=0.01)


def test_wake_not_ready_at_release_reads_past_it():
    fig = figures_of("wake", "wake_standin", err_b="100m", tau_b="0.6u")
    assert fig["start_us"] == pytest.approx(0.6 * math.log(20), abs=0.01)


@pytest.mark.parametrize("offset", ["8m", "-8m"])
def test_wake_lasting_offset_never_starts(offset):
    fig = figures_of("wake", "wake_standin", off_b=offset)
    assert fig["start_us"] > 12


def test_wake_offset_inside_band_starts():
    fig = figures_of("wake", "wake_standin", off_b="2m")
    assert fig["start_us"] < 1


def test_wake_slow_settling_scales():
    # The final value, averaged over 14 us to 16 us, still lies 0.144 mV under the step.
    fig = figures_of("wake", "wake_standin", tau="1.5u")
    assert fig["settle_us"] == pytest.approx(1.0 + 1.5 * math.log(400 / 4.144), abs=0.04)



def test_wake_output_still_moving_reads_no_settling():
    figures, ok, log = run_measure("wake", "wake_standin", {"tau": "5u"})
    print(f"wake with a 5 us output: ok={ok} {figures}")
    assert ok, log[-2000:]
    assert figures["final_span_mv"] == pytest.approx(400 * (math.exp(-2.2) - math.exp(-2.6)), abs=0.05)
    assert "settle_us" not in figures
    assert "out_in_offset_mv" not in figures


# wake: start-up about each follower's own settled offset
WAKE_DECKS = ["wake", "wake_short"]


@pytest.mark.parametrize("bench", WAKE_DECKS)
def test_wake_own_start_known_time(bench):
    fig = figures_of(bench, "wake_standin", err_b="50m", tau_b="0.3u", off_b="6m")
    assert fig["start_own_us"] == pytest.approx(0.3 * math.log(10), abs=0.01)
    assert fig["offset_b_mv"] == pytest.approx(6.0, abs=0.01)
    assert fig["offset_a_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("bench", WAKE_DECKS)
@pytest.mark.parametrize("offset", ["8m", "-8m"])
def test_wake_own_start_ignores_a_settled_offset(bench, offset):
    fig = figures_of(bench, "wake_standin", off_b=offset)
    assert fig.get("start_us", 99) > 12
    assert fig["start_own_us"] == pytest.approx(0.3 * math.log(6), abs=0.01)
    assert fig["offset_b_mv"] == pytest.approx(float(offset[:-1]), abs=0.01)


@pytest.mark.parametrize("bench", WAKE_DECKS)
@pytest.mark.parametrize("err_a, tau_a, off_a, err_b, tau_b, off_b",
                         [("60m", "0.4u", "7m", "20m", "0.2u", "-5m"),
                          ("20m", "0.2u", "-5m", "60m", "0.4u", "7m")])
def test_wake_own_start_worst_follower_in_both_orders(bench, err_a, tau_a, off_a, err_b, tau_b, off_b):
    fig = figures_of(bench, "wake_standin", err_a=err_a, tau_a=tau_a, off_a=off_a,
                     err_b=err_b, tau_b=tau_b, off_b=off_b)
    assert fig["start_own_us"] == pytest.approx(0.4 * math.log(12), abs=0.01)
    assert fig.get("start_us", 99) > 12


@pytest.mark.parametrize("bench", WAKE_DECKS)
def test_wake_own_start_slow_bias_sets_start(bench):
    fig = figures_of(bench, "wake_standin", tau_bias="0.25u", off_a="9m")
    assert fig["start_own_us"] == pytest.approx(0.25 * math.log(20), abs=0.01)


@pytest.mark.parametrize("bench", WAKE_DECKS)
def test_wake_own_start_not_ready_at_release_reads_past_it(bench):
    fig = figures_of(bench, "wake_standin", err_b="100m", tau_b="0.6u", off_b="-7m")
    assert fig["start_own_us"] == pytest.approx(0.6 * math.log(20), abs=0.01)


@pytest.mark.parametrize("bench", WAKE_DECKS)
def test_wake_own_start_drifting_follower_never_starts(bench):
    fig = figures_of(bench, "wake_standin", drift_b="8k")
    assert fig["start_own_us"] > 10


@pytest.mark.parametrize("bench", WAKE_DECKS)
def test_wake_fails_without_the_x_of_follower_b(bench):
    figures, ok, _ = run_measure(bench, "wake_no_follower_b")
    print(f"{bench} without XB: ok={ok} {figures}")
    assert not ok
    assert "start_own_us" not in figures and "start_us" not in figures
    assert "offset_max_mv" not in figures


@pytest.mark.parametrize("bench", WAKE_DECKS)
def test_wake_fails_when_the_hold_is_never_released(bench):
    figures, ok, _ = run_measure(bench, "wake_standin", {"t_hold": "40u"})
    print(f"{bench} with the hold never released: ok={ok} {figures}")
    assert not ok


def test_wake_short_known_settling():
    fig = figures_of("wake_short", "wake_standin")
    assert fig["settle_us"] == pytest.approx(1.0 + math.log(100), abs=0.02)
    assert fig["release_us"] == pytest.approx(1.0025, abs=0.005)
    assert fig["own_b_mv"] == pytest.approx(30 * math.exp(-0.9925 / 0.3), abs=0.05)


def test_wake_short_output_still_moving_reads_no_settling():
    figures, ok, log = run_measure("wake_short", "wake_standin", {"tau": "2u"})
    print(f"wake_short with a 2 us output: ok={ok} {figures}")
    assert ok, log[-2000:]
    assert figures["final_span_mv"] == pytest.approx(400 * (math.exp(-4.5) - math.exp(-5.5)), abs=0.05)
    assert "settle_us" not in figures


@pytest.mark.parametrize("offset, expected", [("60m", 60.0), ("-25m", -25.0)])
def test_wake_short_out_against_in(offset, expected):
    fig = figures_of("wake_short", "wake_standin", out_in=offset)
    assert fig["out_in_mv"] == pytest.approx(expected, abs=0.1)
    assert fig["out_in_abs_mv"] == pytest.approx(abs(expected), abs=0.1)


@pytest.mark.parametrize("off_a, off_b, expected", [("7m", "-9m", 9.0), ("-9m", "7m", 9.0), ("0", "6m", 6.0)])
def test_wake_short_worst_follower_offset_in_both_orders(off_a, off_b, expected):
    fig = figures_of("wake_short", "wake_standin", off_a=off_a, off_b=off_b)
    assert fig["offset_max_mv"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("ia_end, ib_end, expected_a, expected_b",
                         [("1.1u", "0.95u", 10.0, -5.0), ("0.95u", "1.1u", -5.0, 10.0)])
def test_wake_short_bias_branches_against_nominal(ia_end, ib_end, expected_a, expected_b):
    fig = figures_of("wake_short", "wake_standin", ia_end=ia_end, ib_end=ib_end)
    assert fig["bias_a_pct"] == pytest.approx(expected_a, abs=0.05)
    assert fig["bias_b_pct"] == pytest.approx(expected_b, abs=0.05)


def test_wake_short_supply_over_the_final_window():
    fig = figures_of("wake_short", "wake_standin", iload="117u", idload="0.5u")
    assert fig["idd_ua"] == pytest.approx(117.0, rel=1e-3)
    assert fig["iddd_ua"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("stop, expected", [("11.9u", 90.0), ("13u", 90.0 + 100.0 / 2)])
def test_wake_short_supply_averages_the_last_two_microseconds(stop, expected):
    fig = figures_of("wake_short", "wake_standin", istep="100u", tstep=stop)
    assert fig["idd_ua"] == pytest.approx(expected, rel=2e-3)


def test_wake_short_fails_without_the_analog_supply():
    figures, ok, _ = run_measure("wake_short", "wake_no_analog_supply")
    print(f"wake_short without VDDA: ok={ok} {figures}")
    assert not ok
    assert "idd_ua" not in figures


def test_wake_short_fails_without_the_input():
    figures, ok, _ = run_measure("wake_short", "wake_no_input")
    print(f"wake_short without IN: ok={ok} {figures}")
    assert not ok
    assert "out_in_mv" not in figures and "out_in_abs_mv" not in figures


# selftest: the code read at DONE, and the AC reference
def test_selftest_known_code():
    fig = figures_of("selftest_run", "selftest_standin")
    assert fig["code"] == 320
    assert fig["f_osc_hz"] == pytest.approx(200e3, rel=1e-6)


def test_selftest_doubled_code_halves_frequency():
    fig = figures_of("selftest_run", "selftest_standin", code=640)
    assert fig["f_osc_hz"] == pytest.approx(100e3, rel=1e-6)


def test_selftest_fails_when_done_never_rises():
    figures, ok, _ = run_measure("selftest_run", "selftest_standin", {"done_at": "1"})
    print(f"no DONE: ok={ok} {figures}")
    assert not ok and "code" not in figures


def test_selftest_ac_reference():
    fig = figures_of("selftest_ac", "response_standin", f0_code=7, f0_pct=2.5)
    assert fig["f0_ac_hz"] == pytest.approx(205e3, rel=2e-3)


def test_selftest_ac_fails_without_a_minus_90_degree_point():
    figures, ok, _ = run_measure("selftest_ac", "response_first_order")
    assert not ok


# supply: average current, sign included
def test_supply_average_current():
    fig = figures_of("supply", "supply_standin", iload="50u", idload="3u")
    assert fig["idd_ua"] == pytest.approx(50.0, rel=1e-3)
    assert fig["iddd_ua"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("bench", ["supply"])
def test_supply_sign_and_scale(bench):
    fig = figures_of(bench, "supply_standin", iload="117u", idload="0.5u")
    assert fig["idd_ua"] == pytest.approx(117.0, rel=1e-3)
    assert fig["iddd_ua"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("bench", ["supply"])
def test_supply_fails_without_the_analog_supply(bench):
    figures, ok, _ = run_measure(bench, "supply_no_analog_supply")
    print(f"{bench} without VDDA: ok={ok} {figures}")
    assert not ok
    assert "idd_ua" not in figures


# loop: phase margin at the interpolated unity-gain crossing
def two_pole_margin(second_pole_hz, dc_gain=1000):
    """Margin of A / ((1 + s/1 kHz) (1 + s/p2)), found on a fine grid."""
    import numpy as np
    frequency = np.logspace(3, 9, 400001)
    gain = dc_gain / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / second_pole_hz))
    crossing = np.argmin(abs(abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[crossing]))


def test_loop_known_margin():
    fig = figures_of("loop", "loop_standin")
    margin = two_pole_margin(1e6)
    for case in ("n8_q8", "n8_q1", "n1_q8", "n1_q1", "n8_yhigh", "n8_ylow", "n1_yhigh", "n1_ylow"):
        assert fig[f"pm_{case}_deg"] == pytest.approx(margin, abs=0.2)
    assert fig["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert fig["pm_follower_a_n8_q8_deg"] == pytest.approx(margin, abs=0.2)
    assert fig["pm_zout_pmos_n1_ylow_deg"] == pytest.approx(margin, abs=0.2)
    assert fig["fu_follower_a_n8_q8_hz"] == pytest.approx(786e3, rel=0.01)
    assert fig["loopgain_lf_db_copy_b_n1_q8"] == pytest.approx(60.0, abs=0.05)


def test_loop_opens_all_twelve_loops():
    fig = figures_of("loop", "loop_standin")
    loops = ["follower_a", "follower_b", "copy_a", "copy_b", "zout_nmos", "zout_pmos"]
    loops += [f"mirror_{m}_{h}" for m in ("n1", "n2", "n3") for h in ("nmos", "pmos")]
    for loop in loops:
        assert f"pm_{loop}_n8_q8_deg" in fig and f"pm_{loop}_n1_q8_deg" in fig
    for loop in loops[:6]:
        assert f"pm_{loop}_n8_yhigh_deg" in fig and f"pm_{loop}_n1_ylow_deg" in fig


@pytest.mark.parametrize("first, last", [("0.5e6", "0.7e6"), ("0.7e6", "0.5e6")])
def test_loop_worst_in_both_orders(first, last):
    fig = figures_of("loop", "loop_standin", p2_0=first, p2_7=last)
    assert fig["pm_deg"] == pytest.approx(two_pole_margin(0.5e6), abs=0.2)
    assert fig["pm_n1_q1_deg"] == pytest.approx(two_pole_margin(0.5e6), abs=0.2)
    assert fig["pm_follower_a_n1_q8_deg"] == pytest.approx(two_pole_margin(float(first)), abs=0.2)
    assert fig["pm_mirror_n3_pmos_n8_q1_deg"] == pytest.approx(two_pole_margin(float(last)), abs=0.2)


@pytest.mark.parametrize("copy_pole, zout_pole", [("0.5e6", "0.7e6"), ("0.7e6", "0.5e6")])
def test_loop_amplifier_loops_in_the_worst_in_both_orders(copy_pole, zout_pole):
    fig = figures_of("loop", "loop_standin", p2_9=copy_pole, p2_11=zout_pole)
    worst = two_pole_margin(0.5e6)
    for case in ("n8_q8", "n8_q1", "n1_q8", "n1_q1"):
        assert fig[f"pm_{case}_deg"] == pytest.approx(worst, abs=0.2)
    assert fig["pm_copy_b_n8_q8_deg"] == pytest.approx(two_pole_margin(float(copy_pole)), abs=0.2)
    assert fig["pm_zout_pmos_n1_q8_deg"] == pytest.approx(two_pole_margin(float(zout_pole)), abs=0.2)


def test_loop_worst_of_each_code_case():
    fig = figures_of("loop", "loop_standin", n8_gain_0=3)
    assert fig["pm_deg"] == pytest.approx(two_pole_margin(1e6, 4000), abs=0.2)
    assert fig["pm_n8_q1_deg"] == pytest.approx(two_pole_margin(1e6, 4000), abs=0.2)
    assert fig["pm_n1_q8_deg"] == pytest.approx(two_pole_margin(1e6), abs=0.2)
    assert fig["pm_n1_q1_deg"] == pytest.approx(two_pole_margin(1e6), abs=0.2)


def test_loop_y_above_vmid_counts_in_every_case():
    fig = figures_of("loop", "loop_standin", yhigh_gain_10=3)
    worst = two_pole_margin(1e6, 4000)
    assert fig["pm_zout_nmos_n1_yhigh_deg"] == pytest.approx(worst, abs=0.2)
    assert fig["pm_zout_nmos_n1_ylow_deg"] == pytest.approx(two_pole_margin(1e6), abs=0.2)
    assert fig["pm_zout_nmos_n8_q8_deg"] == pytest.approx(two_pole_margin(1e6), abs=0.2)
    for case in ("n8_yhigh", "n1_yhigh", "n8_q8", "n8_q1", "n1_q8", "n1_q1"):
        assert fig[f"pm_{case}_deg"] == pytest.approx(worst, abs=0.2)
    assert fig["pm_n8_ylow_deg"] == pytest.approx(two_pole_margin(1e6), abs=0.2)
    assert fig["pm_deg"] == pytest.approx(worst, abs=0.2)


def test_loop_below_unity_gain_is_a_miss():
    fig = figures_of("loop", "loop_standin", gain_3="0.5")
    assert fig["pm_deg"] == 0
    assert fig["pm_n1_q8_deg"] == 0
    assert fig["loopgain_lf_db_mirror_n1_pmos_n8_q8"] == pytest.approx(-6.02, abs=0.05)
    assert "pm_mirror_n1_pmos_n8_q8_deg" not in fig
    assert fig["pm_mirror_n2_nmos_n8_q8_deg"] == pytest.approx(two_pole_margin(1e6), abs=0.2)


def test_loop_amplifier_below_unity_gain_is_a_miss():
    fig = figures_of("loop", "loop_standin", gain_10="0.5")
    assert fig["pm_n1_ylow_deg"] == 0
    assert fig["pm_n1_q1_deg"] == 0
    assert "pm_zout_nmos_n1_q8_deg" not in fig


def test_loop_fails_without_a_probe():
    figures, ok, _ = run_measure("loop", "loop_missing_probe")
    print(f"missing probe: ok={ok} {figures}")
    assert not ok


@pytest.mark.parametrize("lag_a, lag_b", [(2, 0.5), (0.5, 2)])
def test_loop_z_phase_known_lag(lag_a, lag_b):
    fig = figures_of("loop", "loop_standin", zlag_a=lag_a, zlag_b=lag_b)
    assert fig["z_phase_a_deg"] == pytest.approx(-lag_a, abs=0.01)
    assert fig["z_phase_b_deg"] == pytest.approx(-lag_b, abs=0.01)


def test_loop_z_phase_ignores_the_sign_of_z():
    fig = figures_of("loop", "loop_standin", zsign_a=-1, zsign_b=1)
    assert fig["z_phase_a_deg"] == pytest.approx(-2, abs=0.01)
    assert fig["z_phase_b_deg"] == pytest.approx(-0.5, abs=0.01)


def test_loop_fails_without_a_z_output():
    figures, ok, _ = run_measure("loop", "loop_missing_zout")
    print(f"missing Z output: ok={ok} {figures}")
    assert not ok
    assert "z_phase_b_deg" not in figures


# zgain: Z gain against code, signs
def test_zgain_ideal():
    fig = figures_of("zgain", "zgain_standin")
    assert fig["ratio_error_pct"] < 1e-6
    assert fig["zout_sign"] == 1 and fig["zbp_sign"] == -1
    assert fig["zout_gain_over_nominal_n8"] == pytest.approx(1.0, abs=1e-6)
    assert fig["zbp_gain_over_nominal_n8"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(2, 1), (1, 2)])
def test_zgain_worst_in_both_orders(first, second):
    fig = figures_of("zgain", "zgain_standin", err_code=1, err=first, err_code2=6, err2=-second)
    assert fig["ratio_error_pct"] == pytest.approx(2.0, abs=1e-3)


def test_zgain_error_at_one_reads_in_every_ratio():
    fig = figures_of("zgain", "zgain_standin", err_code=0, err=-3)
    assert fig["ratio_error_pct"] == pytest.approx(100 * (1 / 0.97 - 1), abs=1e-3)


def test_zgain_swapped_sign_shows():
    fig = figures_of("zgain", "zgain_standin", zout_sign=-1)
    assert fig["zout_sign"] == -1


def test_zgain_fails_without_the_damping_output():
    figures, ok, _ = run_measure("zgain", "zgain_missing_output")
    print(f"missing output: ok={ok} {figures}")
    assert not ok
