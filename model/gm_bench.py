#!/usr/bin/env python3
"""Short bench: the model's gm table over the input common mode and the square law beside it."""

import sys

import amarail_model as model
import block_runs


def main():
    try:
        corner = block_runs.Corner.from_environment()
        table = block_runs.measure_gm(corner)
        square = block_runs.square_law_columns(table)
        block_runs.write_gm_table(corner.folder / "gm_table.txt", table, square)
        gm_flat_min, gm_flat_max = model.gm_flatness(table.vcm, table.gm, corner.mid)
        sq_min, sq_max = model.ratio_range(table.gm, square[2] + square[3])
        sqrt_min, sqrt_max = model.steering_range(table.tail_n, table.tail_p)
    except (block_runs.BlockRunError, model.ModelError, OSError) as error:
        print(f"gm: {error}", file=sys.stderr)
        return 1

    block_runs.print_gm_table(table, square)
    figures = {
        "gm_flat_min": gm_flat_min,
        "gm_flat_max": gm_flat_max,
        "sq_ratio_min": sq_min,
        "sq_ratio_max": sq_max,
        "sqrt_sum_min": sqrt_min,
        "sqrt_sum_max": sqrt_max,
        "gm_mid_us": float(model.np.interp(corner.mid, table.vcm, table.gm)) * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
