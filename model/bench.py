#!/usr/bin/env python3
"""Model bench: block runs and the transistor THD transient at one corner, then the model."""

import math
import resource
import sys

import numpy as np

import amarail_model as model
import block_runs

DR_DURATION = 50e-3
DR_SEED = 1


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def main():
    start = cpu_seconds()
    try:
        corner = block_runs.Corner.from_environment()
        measured = block_runs.measure_all(corner)
        simulated = cpu_seconds()

        amp = measured.amplifier
        loop = measured.open_loop
        thd_model_db = model.follower_thd(amp)
        dr_db, signal, distortion, noise = model.dynamic_range(amp, DR_DURATION, DR_SEED)
        gm_flat_min, gm_flat_max = model.gm_flatness(amp.vcm, model.transconductance(amp, amp.vcm), amp.mid)
        square = block_runs.square_law_columns(measured.table)
        sq_min, sq_max = model.ratio_range(measured.table.gm, square[2] + square[3])
        sqrt_min, sqrt_max = model.steering_range(amp.tail_n, amp.tail_p)
        en_10k = math.exp(np.interp(math.log(10e3), np.log(amp.noise_frequency), np.log(amp.noise_density)))
        figures = {
            "thd_err_db": model.thd_error(thd_model_db, measured.thd_db),
            "thd_tran_db": measured.thd_db,
            "thd_model_db": thd_model_db,
            "thd_source_db": measured.thd_source_db,
            "dr_db": dr_db,
            "dr_distortion_db": 10 * math.log10(distortion / signal),
            "dr_noise_db": 10 * math.log10(noise / signal),
            "gm_flat_min": gm_flat_min,
            "gm_flat_max": gm_flat_max,
            "sq_ratio_min": sq_min,
            "sq_ratio_max": sq_max,
            "sqrt_sum_min": sqrt_min,
            "sqrt_sum_max": sqrt_max,
            "gm_mid_us": model.hold_gain(amp) * 1e6,
            "gain_db": 20 * math.log10(loop.dc_gain()),
            "gain_model_db": 20 * math.log10(model.dc_gain(amp)),
            "ugf_mhz": loop.unity_gain() / 1e6,
            "ugf_model_mhz": model.unity_gain_frequency(amp) / 1e6,
            "miller_pf": amp.miller * 1e12,
            "second_pole_mhz": amp.second_pole / 1e6,
            "fold_delay_n_ns": amp.fold_delay_n * 1e9,
            "fold_delay_p_ns": amp.fold_delay_p * 1e9,
            "slew_rise_ua": amp.slew_rise * 1e6,
            "slew_fall_ua": amp.slew_fall * 1e6,
            "slew_rise_v_us": amp.slew_rise / amp.miller * 1e-6,
            "slew_fall_v_us": amp.slew_fall / amp.miller * 1e-6,
            "vos_n_uv": amp.vos_n * 1e6,
            "vos_p_uv": amp.vos_p * 1e6,
            "en_10k_nv": en_10k * 1e9,
        }
    except (block_runs.BlockRunError, model.ModelError, model.thd_fft.RecordError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    block_runs.print_gm_table(measured.table, square)
    print(f"cpu: block runs {simulated - start:.1f} s, model {cpu_seconds() - simulated:.1f} s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
