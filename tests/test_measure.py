"""RF waveform measurement tests."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from bairn.measure import (
    MeasureError,
    available_power,
    check_settled,
    confirm,
    core_input,
    cycle_mean,
    cycle_means,
    drift,
    fundamental,
    judge_node,
    judge_settling,
    judge_trend,
    largest,
    trend_means,
    load_power,
    lowest_ratio,
    operating_point,
    pce,
    peak_abs,
    power_budget,
    rail_net_current,
    read_waveforms,
    source_amplitude,
    window,
    worst,
    VOLTAGE_LIMITS,
)
from wrdata import write_wrdata

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY


def uniform_time(cycles, points_per_cycle=40, start=0.0):
    count = int(round(cycles * points_per_cycle))
    return start + np.arange(count + 1) * (cycles * PERIOD / count)


def jittered_time(cycles, points_per_cycle=40, seed=7):
    # Uneven steps, as ngspice takes them, so window edges fall between samples
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(cycles * points_per_cycle))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (cycles * PERIOD / time[-1])


# Waveform files

def test_read_waveforms_matches_names_and_current_forms():
    waves = read_waveforms(CASES / "wrdata_good.txt", ["v(xdut.rail)", "i(vx)", "vy#branch"])
    assert set(waves) == {"time", "v(xdut.rail)", "i(vx)", "vy#branch"}
    assert waves["time"] == pytest.approx([0.0, 1e-12, 2e-12, 3e-12])
    assert waves["v(xdut.rail)"] == pytest.approx([1.2, 1.201, 1.202, 1.203])
    assert waves["i(vx)"] == pytest.approx([-2.4e-5, -2.402e-5, -2.404e-5, -2.406e-5])
    assert waves["vy#branch"] == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6])


def test_read_waveforms_missing_file_fails(tmp_path):
    missing = tmp_path / "pce_m10_free.txt"
    with pytest.raises(MeasureError, match=r"pce_m10_free\.txt.*missing"):
        read_waveforms(missing, ["v(rail)"])


def test_read_waveforms_empty_file_fails():
    with pytest.raises(MeasureError, match=r"wrdata_empty\.txt.*empty"):
        read_waveforms(CASES / "wrdata_empty.txt", ["v(rail)"])


def test_read_waveforms_missing_column_fails():
    with pytest.raises(MeasureError, match=r"wrdata_good\.txt.*no column for 'v\(out\)'"):
        read_waveforms(CASES / "wrdata_good.txt", ["v(out)"])


def test_read_waveforms_without_header_fails():
    with pytest.raises(MeasureError, match=r"wrdata_no_header\.txt line 1.*not time"):
        read_waveforms(CASES / "wrdata_no_header.txt", ["v(rail)"])


@pytest.mark.parametrize("case, message", [
    ("wrdata_text_token.txt", r"line 4: non-numeric value '1\.20200O000e\+00' in column v\(rail\)"),
    ("wrdata_short_row.txt", r"line 4: 2 values where the header names 3"),
    ("wrdata_nan.txt", r"line 3: nan or inf value 'nan' in column v\(rail\)"),
    ("wrdata_inf.txt", r"line 4: nan or inf value '-inf' in column vx#branch"),
    ("wrdata_one_row.txt", r"1 data rows, at least 2"),
    ("wrdata_time_repeats.txt", r"line 4: time .* does not increase"),
], ids=["text_token", "short_row", "nan", "inf", "one_row", "time_repeats"])
def test_read_waveforms_garbled_file_fails(case, message):
    with pytest.raises(MeasureError, match=re.escape(case) + r".*" + message):
        read_waveforms(CASES / case, ["v(rail)", "i(vx)"])


# Window and cycle averages

def test_window_is_last_200_cycles():
    time = uniform_time(250)
    t0, t1 = window(time, PERIOD)
    assert t1 == time[-1]
    assert t0 == pytest.approx(50 * PERIOD, rel=1e-9)


def test_window_of_exactly_200_cycles_passes():
    time = uniform_time(200)
    t0, t1 = window(time, PERIOD)
    assert (t1 - t0) == pytest.approx(200 * PERIOD, rel=1e-9)


def test_short_record_fails_window_and_cycle_mean():
    time = uniform_time(199.5)
    values = np.ones_like(time)
    with pytest.raises(MeasureError, match=r"199\.50 cycles.*needs 200"):
        window(time, PERIOD)
    with pytest.raises(MeasureError, match=r"needs 200"):
        cycle_mean(time, values, PERIOD)


def test_cycle_mean_of_dc_plus_sine_is_exact():
    time = uniform_time(230)
    values = 0.7 + 0.3 * np.sin(2 * math.pi * FREQUENCY * time + 0.4)
    assert cycle_mean(time, values, PERIOD) == pytest.approx(0.7, abs=1e-9)


def test_cycle_mean_of_ramp_uses_last_cycles_and_interpolated_start():
    time = jittered_time(260.37)
    slope = 1e6
    values = 0.2 + slope * time
    t1 = time[-1]
    t0 = t1 - 200 * PERIOD
    assert cycle_mean(time, values, PERIOD) == pytest.approx(0.2 + slope * (t0 + t1) / 2, rel=1e-12)


def test_cycle_means_give_one_mean_per_cycle():
    time = jittered_time(230.6)
    slope = 2e5
    values = 0.5 + slope * time + 0.05 * np.sin(2 * math.pi * FREQUENCY * time)
    means = cycle_means(time, values, PERIOD)
    t0 = time[-1] - 200 * PERIOD
    centres = t0 + (np.arange(200) + 0.5) * PERIOD
    assert means.shape == (200,)
    assert means == pytest.approx(0.5 + slope * centres, abs=2e-5)


# Settling

def test_drift_of_ramp_is_its_span_over_the_window():
    time = uniform_time(240)
    t0 = time[-1] - 200 * PERIOD
    values = 0.45 + 5e-3 * np.clip((time - t0) / (200 * PERIOD), 0, None)
    assert drift(time, values, PERIOD) == pytest.approx(5e-3 * 199 / 200, rel=1e-6)


def test_drifting_compensation_node_fails_check_settled():
    time = jittered_time(240)
    t0 = time[-1] - 200 * PERIOD
    ripple = 0.02 * np.sin(2 * math.pi * FREQUENCY * time)
    settled = 0.45 + ripple
    drifting = 0.45 + 5e-3 * (time - t0) / (200 * PERIOD) + ripple
    with pytest.raises(MeasureError, match=r"not settled") as failure:
        check_settled(time, {"xdut.vc1": settled, "xdut.vc2": drifting}, PERIOD)
    assert "xdut.vc2" in str(failure.value)
    assert "xdut.vc1" not in str(failure.value)


def test_check_settled_names_every_drifting_node():
    time = uniform_time(220)
    t0 = time[-1] - 200 * PERIOD
    rising = 0.45 + 5e-3 * (time - t0) / (200 * PERIOD)
    falling = 0.45 - 3e-3 * (time - t0) / (200 * PERIOD)
    with pytest.raises(MeasureError) as failure:
        check_settled(time, {"xdut.vc2": rising, "xdut.vc1": falling}, PERIOD)
    assert "xdut.vc1" in str(failure.value)
    assert "xdut.vc2" in str(failure.value)


def test_settled_node_with_rf_ripple_passes():
    time = jittered_time(240)
    values = 0.45 + 0.05 * np.sin(2 * math.pi * FREQUENCY * time + 1.0)
    drifts = check_settled(time, {"xdut.vc1": values}, PERIOD)
    assert set(drifts) == {"xdut.vc1"}
    assert drifts["xdut.vc1"] < 2e-4


def test_check_settled_with_no_nodes_fails():
    with pytest.raises(MeasureError, match="no nodes"):
        check_settled(uniform_time(220), {}, PERIOD)


# Power and efficiency

def test_available_power_and_source_amplitude():
    assert available_power(-10) == pytest.approx(1e-4, rel=1e-12)
    assert available_power(0) == pytest.approx(1e-3, rel=1e-12)
    assert source_amplitude(-10) == pytest.approx(0.2, rel=1e-12)
    assert source_amplitude(0, resistance=50.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)


def test_resistive_load_pce_is_28_8_percent(tmp_path):
    time = jittered_time(240)
    voltage = 1.2 + 0.01 * np.sin(2 * math.pi * FREQUENCY * time)
    current = voltage / 50e3
    path = tmp_path / "pce_m10_free.txt"
    write_wrdata(path, time, {"v(xdut.rail)": voltage, "vload#branch": current})
    waves = read_waveforms(path, ["v(xdut.rail)", "i(vload)"])
    power = load_power(waves["time"], waves["v(xdut.rail)"], waves["i(vload)"], PERIOD)
    assert power == pytest.approx(28.8e-6, rel=1e-3)
    efficiency = pce(waves["time"], waves["v(xdut.rail)"], waves["i(vload)"],
                     available_power(-10), PERIOD)
    assert efficiency == pytest.approx(28.8, rel=1e-3)


def test_swapped_current_sign_fails_pce():
    time = jittered_time(240)
    voltage = 1.2 + 0.01 * np.sin(2 * math.pi * FREQUENCY * time)
    with pytest.raises(MeasureError, match=r"not positive.*reversed"):
        pce(time, voltage, -voltage / 50e3, available_power(-10), PERIOD)


def test_dead_rectifier_fails_pce():
    time = uniform_time(220)
    voltage = np.full_like(time, 1.05)
    with pytest.raises(MeasureError, match=r"not positive"):
        pce(time, voltage, np.zeros_like(time), available_power(-10), PERIOD)


def test_pce_without_available_power_fails():
    time = uniform_time(220)
    voltage = np.full_like(time, 1.2)
    with pytest.raises(MeasureError, match=r"available power"):
        pce(time, voltage, voltage / 50e3, 0.0, PERIOD)


# Operating point

@pytest.mark.parametrize("order", [[0, 1], [1, 0]], ids=["rising", "falling"])
def test_operating_point_two_points_in_both_orders(order):
    rails = np.array([1.1, 1.3])[order]
    core = np.array([60e-6, 20e-6])[order]
    load = np.array([30e-6, 40e-6])[order]
    assert operating_point(rails, core, load) == pytest.approx(1.22, rel=1e-12)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]],
                         ids=["rising", "falling", "mixed"])
def test_operating_point_three_points_in_any_order(order):
    rails = np.array([1.0, 1.2, 1.4])[order]
    core = np.array([80e-6, 50e-6, 20e-6])[order]
    load = np.array([20e-6, 24e-6, 28e-6])[order]
    assert operating_point(rails, core, load) == pytest.approx(1.2 + 0.2 * 26 / 34, rel=1e-12)


@pytest.mark.parametrize("core, load", [
    ([60e-6, 50e-6, 45e-6], [20e-6, 24e-6, 28e-6]),
    ([10e-6, 8e-6, 5e-6], [20e-6, 24e-6, 28e-6]),
    ([10e-6, 30e-6, 50e-6], [20e-6, 24e-6, 28e-6]),
], ids=["all_positive", "all_negative", "wrong_direction"])
def test_operating_point_without_crossing_fails(core, load):
    with pytest.raises(MeasureError, match="no crossing"):
        operating_point([1.0, 1.2, 1.4], core, load)


@pytest.mark.parametrize("rails, core, load, message", [
    ([1.0, 1.2], [60e-6, 20e-6, 10e-6], [30e-6, 40e-6], "unequal lengths"),
    ([1.2], [60e-6], [30e-6], "at least 2"),
    ([1.2, 1.2], [60e-6, 20e-6], [30e-6, 40e-6], "repeated"),
    ([1.0, 1.2], [60e-6, float("nan")], [30e-6, 40e-6], "nan"),
], ids=["unequal_lengths", "one_point", "repeated_rail", "nan"])
def test_operating_point_bad_held_points_fail(rails, core, load, message):
    with pytest.raises(MeasureError, match=message):
        operating_point(rails, core, load)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]], ids=["rising", "falling"])
def test_operating_point_on_an_exponential_clamp(order):
    # The clamp takes 1 uA at 1.7 V and grows by e every 20 mV, against a flat 50 uA
    rails = np.array([1.72, 1.8])
    load = 1e-6 * np.exp((rails - 1.7) / 0.02)
    core = np.array([50e-6, 50e-6])
    exact = 1.7 + 0.02 * np.log(50)
    point = operating_point(rails[order], core[order], load[order], log_load=True)
    assert point == pytest.approx(exact, abs=1e-9)
    assert operating_point(rails, core, load) < exact - 0.02


def test_operating_point_log_scale_needs_positive_loads():
    with pytest.raises(MeasureError, match="must be positive"):
        operating_point([1.7, 1.8], [50e-6, 40e-6], [-1e-6, 90e-6], log_load=True)


def test_operating_point_with_two_crossings_fails():
    with pytest.raises(MeasureError, match="ambiguous"):
        operating_point([1.0, 1.2, 1.4, 1.6], [30e-6, 10e-6, 30e-6, 10e-6], [20e-6] * 4)


def test_confirm_fails_at_two_percent_and_passes_at_half_percent():
    crossing = 1.22
    with pytest.raises(MeasureError, match=r"2\.000 %"):
        confirm(crossing * 1.02, crossing)
    with pytest.raises(MeasureError, match=r"2\.000 %"):
        confirm(crossing * 0.98, crossing)
    assert confirm(crossing * 1.005, crossing) == pytest.approx(0.005, rel=1e-9)
    assert confirm(crossing * 0.995, crossing) == pytest.approx(0.005, rel=1e-9)


# Worst values

@pytest.mark.parametrize("values, expected", [
    ({"m1": -1.9, "m2": 0.4}, ("m1", -1.9)),
    ({"m1": 0.4, "m2": -1.9}, ("m2", -1.9)),
    ({"m2": 0.4, "m1": 1.9}, ("m1", 1.9)),
    ({"m2": 1.9, "m1": 0.4}, ("m2", 1.9)),
    ({"m2": 1.5, "m1": -1.5}, ("m1", -1.5)),
], ids=["larger_first", "larger_last", "larger_first_sorted_last_inserted",
        "larger_last_sorted_first_inserted", "tie_takes_first_name"])
def test_largest_picks_largest_magnitude(values, expected):
    assert largest(values) == expected


def test_largest_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        largest({})
    with pytest.raises(MeasureError, match="m2"):
        largest({"m1": 1.0, "m2": float("nan")})


def test_peak_abs_from_t0_in_both_orders():
    time = uniform_time(10)
    spike = np.zeros_like(time)
    spike[5] = 3.0
    late = np.zeros_like(time)
    late[-5] = -1.5
    waves = {"early": spike + late, "late": -spike[::-1] + 0.5 * late[::-1]}
    whole = peak_abs(time, waves)
    assert whole == pytest.approx({"early": 3.0, "late": 3.0})
    after = peak_abs(time, waves, t0=time[20])
    assert after == pytest.approx({"early": 1.5, "late": 3.0})


def test_lowest_ratio_finds_dip_in_both_orders():
    time = uniform_time(10)
    rail = np.full_like(time, 1.5)
    flag = np.full_like(time, 1.5)
    flag[-10] = 1.2
    assert lowest_ratio(time, flag, rail, time[1]) == pytest.approx(0.8)
    assert lowest_ratio(time, flag[::-1], rail, time[1]) == pytest.approx(0.8)
    assert lowest_ratio(time, flag[::-1], rail, time[20]) == pytest.approx(1.0)


def test_lowest_ratio_with_non_positive_denominator_fails():
    time = uniform_time(10)
    rail = np.full_like(time, 1.5)
    rail[-3] = 0.0
    with pytest.raises(MeasureError, match="denominator is not positive"):
        lowest_ratio(time, np.ones_like(time), rail, time[1])


# Settling judgement over a continued run

RUN = 1470 * PERIOD


def run_time(points_per_cycle=16, start=0.0):
    return start + uniform_time(1470, points_per_cycle)


def with_ripple(time, values, amplitude=0.02):
    return values + amplitude * np.sin(2 * math.pi * FREQUENCY * time + 0.3)


def verdict(time, values, **currents):
    return judge_settling(time, {"xdut.tune": values}, PERIOD, currents or None)[0]


def test_turning_two_pole_response_fails_although_its_drift_passes():
    # Fast push of +0.40 V (0.2 us) and slower pull of -0.10 V (3 us), first continuation
    time = run_time(start=RUN)
    microseconds = time * 1e6
    values = 0.30 - 0.40 * np.exp(-microseconds / 0.2) + 0.10 * np.exp(-microseconds / 3)
    assert np.interp([0.6e-6, 0.9e-6, 1.2e-6], time, values) * 1e3 == pytest.approx(
        [362.0, 369.6, 366.0], abs=0.05)
    values = with_ripple(time, values)
    assert drift(time, values, PERIOD) < 2e-3
    result = verdict(time, values)
    assert result.trend == "turning"
    assert not result.settled


def test_slow_exponential_fails_although_its_drift_passes():
    time = run_time()
    values = with_ripple(time, 0.3 * (1 - np.exp(-time / 20e-6)))
    assert drift(time, values, PERIOD) < 2e-3
    result = verdict(time, values)
    assert result.trend == "slowing"
    assert not result.settled
    assert result.remaining > 5e-3


@pytest.mark.parametrize("sign", [1, -1])
def test_shrinking_trend_with_5_5_mv_left_fails_on_the_move_left(sign):
    # A 0.3 us pole: ratios of 0.64 between the trend points, drift of about 1.7 mV
    time = run_time()
    left = 5.5e-3 * np.exp(-(time - time[-1]) / 0.3e-6)
    values = with_ripple(time, 0.3 - sign * left)
    result = verdict(time, values)
    assert result.trend == "shrinking"
    assert result.drift < 2e-3
    assert result.remaining == pytest.approx(sign * 5.5e-3, rel=0.02)
    assert not result.settled


def test_settled_node_with_small_noise_passes():
    time = run_time()
    rng = np.random.default_rng(11)
    noise = np.repeat(rng.normal(0, 0.2e-3, 1470), 16)
    values = with_ripple(time, 0.3 - 0.2 * np.exp(-time / 0.01e-6) + np.append(noise, noise[-1]))
    result = verdict(time, values)
    assert result.settled, result.describe()
    assert abs(result.remaining) < 1e-3


def test_fast_settling_node_passes_as_shrinking_or_flat():
    time = run_time()
    values = with_ripple(time, 0.3 * (1 - np.exp(-time / 0.08e-6)))
    result = verdict(time, values)
    assert result.trend in ("shrinking", "flat")
    assert result.settled


def test_current_is_judged_against_its_scale():
    time = run_time()
    settled = 0.3 + 0 * time
    creeping = 10e-6 * (1 + 0.01 * time / RUN)
    results = judge_settling(time, {"xdut.tune": settled}, PERIOD,
                             {"core current": (creeping, 10e-6)})
    current = [r for r in results if r.name == "core current"][0]
    assert current.unit == "A"
    assert not current.settled
    assert worst(results).name == "core current"


def test_worst_picks_the_largest_score_in_both_orders():
    time = run_time()
    small = 0.3 + 3e-3 * (1 - np.exp(-time / 0.3e-6))
    large = 0.3 + 30e-3 * (1 - np.exp(-time / 0.3e-6))
    for order in (("a", "b"), ("b", "a")):
        nodes = dict(zip(order, (small, large)))
        assert worst(judge_settling(time, nodes, PERIOD)).name == order[1]


@pytest.mark.parametrize("means", [[0.3, 0.3, 0.3], [0.3, math.nan, 0.3, 0.3]])
def test_trend_of_too_few_or_garbled_means_fails(means):
    with pytest.raises(MeasureError, match="at least 4 finite means"):
        judge_trend(means, VOLTAGE_LIMITS)


def test_settling_judgement_of_bad_input_fails():
    time = run_time()
    with pytest.raises(MeasureError, match="no nodes"):
        judge_settling(time, {}, PERIOD)
    with pytest.raises(MeasureError, match="xdut.tune.*samples"):
        judge_settling(time, {"xdut.tune": np.zeros(10)}, PERIOD)
    with pytest.raises(MeasureError, match="nan"):
        judge_settling(time, {"xdut.tune": np.full_like(time, math.nan)}, PERIOD)
    with pytest.raises(MeasureError, match="too short"):
        short = uniform_time(45)
        trend_means(short, 0.3 + 0 * short, PERIOD)
    with pytest.raises(MeasureError, match="scale"):
        judge_settling(time, {"xdut.tune": 0.3 + 0 * time}, PERIOD,
                       {"core current": (0 * time, 0.0)})


# Rail net current

@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_rail_net_current_fails_past_two_percent(sign):
    # 21 pF moving by 1 V/ms takes 21 nA, against a 1 uA load
    time = uniform_time(220)
    rail = with_ripple(time, 1.0 + sign * 1e3 * time, 0.005)
    net = rail_net_current(time, rail, PERIOD, 21e-12, 1.1e-6)
    assert net == pytest.approx(sign * 21e-9, rel=1e-3)
    with pytest.raises(MeasureError, match="rail net current .* more than 2 %"):
        rail_net_current(time, rail, PERIOD, 21e-12, 1e-6)


@pytest.mark.parametrize("sign", [1, -1], ids=["into", "out of"])
def test_rail_net_current_adds_the_storage_current(sign):
    time = uniform_time(220)
    rail = 1.8 + 0 * time
    store = sign * 3e-6 + 0 * time
    with pytest.raises(MeasureError, match="more than 2 %"):
        rail_net_current(time, rail, PERIOD, 21e-12, 100e-6, store)
    assert rail_net_current(time, rail, PERIOD, 21e-12, 200e-6, store) == pytest.approx(
        sign * 3e-6)


def test_rail_net_current_needs_a_load_and_a_capacitance():
    time = uniform_time(220)
    rail = 1.0 + 0 * time
    with pytest.raises(MeasureError, match="load current must be positive"):
        rail_net_current(time, rail, PERIOD, 21e-12, 0.0)
    with pytest.raises(MeasureError, match="capacitance must be positive"):
        rail_net_current(time, rail, PERIOD, 0.0, 1e-6)
    with pytest.raises(MeasureError, match="needs 200"):
        rail_net_current(uniform_time(150), 1.0 + 0 * uniform_time(150), PERIOD, 21e-12, 1e-6)


# Power budget

def budget_case(series=20.0, core=80.0, amplitude=0.2):
    # Port into a series resistor and a resistive core: every part has a closed form
    time = uniform_time(220)
    source = amplitude * np.sin(2 * math.pi * FREQUENCY * time)
    current = source / (50 + series + core)
    return time, source, current * (series + core), current * core, current


def test_power_budget_of_a_resistive_case_closes():
    time, source, port, rf, current = budget_case()
    available = 0.2 ** 2 / 8 / 50
    budget = power_budget(time, source, port, rf, current, [(current * 20, 20.0)],
                          0.25 * 0.0002 ** 2 * 80 / 2, available, PERIOD)

    # Reflection of 100 ohm against 50 ohm is (1/3) squared
    assert budget["reflected"] == pytest.approx(1 / 9, rel=1e-6)
    assert budget["coil"] == pytest.approx(8 / 9 * 20 / 100, rel=1e-6)
    assert budget["core_in"] / available == pytest.approx(8 / 9 * 80 / 100, rel=1e-6)
    assert budget["residual"] == pytest.approx(0, abs=1e-6)
    assert budget["core_efficiency"] == pytest.approx(
        0.25 * 0.0002 ** 2 * 80 / 2 / budget["core_in"], rel=1e-12)


def test_power_budget_that_does_not_close_fails():
    time, source, port, rf, current = budget_case()
    available = 0.2 ** 2 / 8 / 50
    with pytest.raises(MeasureError, match="does not close"):
        power_budget(time, source, port, rf, current, [(2 * current * 20, 20.0)],
                     1e-6, available, PERIOD)


def test_power_budget_with_swapped_current_fails():
    time, source, port, rf, current = budget_case()
    with pytest.raises(MeasureError, match="not positive"):
        power_budget(time, source, port, rf, -current, [(current * 20, 20.0)], 1e-6,
                     1e-4, PERIOD)


def test_power_budget_with_missing_input_fails():
    time, source, port, rf, current = budget_case()
    with pytest.raises(MeasureError, match="no lossy element"):
        power_budget(time, source, port, rf, current, [], 1e-6, 1e-4, PERIOD)
    with pytest.raises(MeasureError, match="port voltage has"):
        power_budget(time, source, port[:-1], rf, current, [(current, 20.0)], 1e-6, 1e-4,
                     PERIOD)


@pytest.mark.parametrize("means, trend, passes", [
    ([153.9, 153.7, 153.5, 153.45, 153.44], "flat", True),
    ([150.0, 152.0, 153.9, 153.92, 153.92], "uneven", False),
    ([150.0, 152.0, 153.0, 153.02, 153.02], "shrinking", True),
    ([150.0, 151.0, 152.0, 153.0, 154.0], "slowing", False),
    ([150.0, 152.0, 151.0, 150.2, 150.0], "turning", False),
])
def test_trend_classes(means, trend, passes):
    found, ok, _ = judge_trend([m * 1e-3 for m in means], VOLTAGE_LIMITS)
    assert (found, ok) == (trend, passes)


def test_flat_ramp_has_a_finite_move_left():
    # Means of a node at pce_m10 ss_cold that printed as 280.1, 280.1, 280.0,
    # 279.9 and 279.9 mV with -inf mV left
    means = [280.13, 280.07, 280.00, 279.94, 279.88]
    found, ok, left = judge_trend([m * 1e-3 for m in means], VOLTAGE_LIMITS)
    assert (found, ok) == ("flat", True)
    assert math.isfinite(left)
    assert -0.6e-3 < left < 0


def test_growing_steps_are_not_flat():
    means = np.cumsum([300.0, 0.23, 0.25, 0.27, 0.29])
    for sign in (1, -1):
        found, ok, left = judge_trend(sign * means * 1e-3, VOLTAGE_LIMITS)
        assert (found, ok) == ("growing", False)
        assert math.isfinite(left)
        assert left * sign > 0


def test_an_unsettled_node_names_what_failed():
    time = run_time()
    drifting = with_ripple(time, 0.3 + 3e-3 * time / RUN)
    result = judge_node("xcore.vneg", time, drifting, PERIOD, VOLTAGE_LIMITS)
    assert not result.settled
    failed = result.failures()
    assert any(f.startswith("trend slowing") for f in failed), failed
    assert any(re.fullmatch(r"\d\.\d+ mV left \(limit 5 mV\)", f) for f in failed), failed
    assert "failed on" in result.describe()
    moving = with_ripple(time, 0.3 + 0.05 * time / RUN)
    result = judge_node("xcore.vbn", time, moving, PERIOD, VOLTAGE_LIMITS)
    assert any(re.fullmatch(r"drift 6\.\d+ mV \(limit 2 mV\)", f) for f in result.failures())


def test_a_settled_node_names_no_failure():
    time = run_time()
    result = judge_node("xcore.vbn", time, with_ripple(time, 0.3 + 0 * time), PERIOD,
                        VOLTAGE_LIMITS)
    assert result.settled
    assert result.failures() == []
    assert "failed" not in result.describe()


# Core input

def parallel_case(resistance, capacitance, shunt=0.0, amplitude=0.35, phase=0.6):
    time = jittered_time(230)
    omega = 2 * math.pi * FREQUENCY
    voltage = amplitude * np.cos(omega * time + phase) + 0.02
    slope = -amplitude * omega * np.sin(omega * time + phase)
    current = voltage / resistance + (capacitance + shunt) * slope
    return time, voltage, current


def test_fundamental_of_a_cosine_is_its_amplitude_and_phase():
    # The linear interpolant loses (w h)^2 / 12 of the amplitude, 0.05 % at 80 points a cycle
    time = jittered_time(230, points_per_cycle=80)
    values = 0.5 + 0.2 * np.cos(2 * math.pi * FREQUENCY * time + 0.7)
    assert fundamental(time, values, FREQUENCY) == pytest.approx(0.2 * np.exp(0.7j), rel=1e-3)


@pytest.mark.parametrize("resistance, capacitance", [(850.0, 125e-15), (20e3, 40e-15)])
def test_core_input_gives_back_a_parallel_r_and_c(resistance, capacitance):
    time, voltage, current = parallel_case(resistance, capacitance)
    found = core_input(time, voltage, current, FREQUENCY)
    assert found["r_in"] == pytest.approx(resistance, rel=0.01)
    assert found["c_in"] == pytest.approx(capacitance, rel=0.01)
    assert found["v_peak"] == pytest.approx(0.35, rel=0.01)


def test_core_input_takes_off_the_shunt_current():
    time, voltage, current = parallel_case(850.0, 125e-15, shunt=150e-15)
    found = core_input(time, voltage, current, FREQUENCY, shunt=150e-15)
    assert found["r_in"] == pytest.approx(850.0, rel=0.01)
    assert found["c_in"] == pytest.approx(125e-15, rel=0.01)
    unshunted = core_input(time, voltage, current, FREQUENCY)
    assert unshunted["c_in"] == pytest.approx(275e-15, rel=0.01)


def test_swapped_current_sign_gives_a_negative_r_in():
    time, voltage, current = parallel_case(850.0, 125e-15)
    found = core_input(time, voltage, -current, FREQUENCY)
    assert found["r_in"] == pytest.approx(-850.0, rel=0.01)
    assert found["c_in"] == pytest.approx(-125e-15, rel=0.01)


def test_core_input_with_a_missing_or_dead_waveform_fails():
    time, voltage, current = parallel_case(850.0, 125e-15)
    with pytest.raises(MeasureError, match="input current has 0 samples"):
        core_input(time, voltage, [], FREQUENCY)
    with pytest.raises(MeasureError, match="input voltage holds nan"):
        core_input(time, np.full_like(time, math.nan), current, FREQUENCY)
    with pytest.raises(MeasureError, match="no fundamental"):
        core_input(time, 0.3 + 0 * time, current, FREQUENCY)
    with pytest.raises(MeasureError, match="needs 200"):
        short = jittered_time(150)
        core_input(short, short * 0, short * 0, FREQUENCY)
