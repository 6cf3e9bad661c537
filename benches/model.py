#!/usr/bin/env python3
"""Model bench: block runs at the corner, then the real-number model in Verilator."""

import os
import pathlib
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import model_sim  # noqa: E402
import spectrum  # noqa: E402
import wholechip  # noqa: E402

DRAWS = 500


def main():
    base = pathlib.Path(wholechip.environment("SIGNOFF_DIR"))
    vdd = wholechip.supply()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # Run the blocks and write the parameters
    parameters, report = blocks.run_blocks(base / "blocks", vdd)
    blocks.print_report(parameters, report)
    path = base / "model.params"
    blocks.write_parameters(path, parameters, corner)
    print(f"model: wrote {path}", flush=True)

    # Run the mismatch draws, the sine and the switching energy
    dnl = model_sim.figures(model_sim.run("dnl", path, base / "dnl", draws=DRAWS))
    model_sim.run("sndr", path, base / "sndr", codes="codes.txt")
    codes = spectrum.read_codes(base / "sndr" / "codes.txt")
    energy = model_sim.figures(model_sim.run("energy", path, base / "energy"))
    print(f"model: {DRAWS} draws at a unit sigma of {parameters['unit_sigma'] * 100:.3f} %, "
          f"{len(codes)} codes of a sine at {spectrum.SIGNAL_BIN}/{spectrum.POINTS} of the sample rate", flush=True)

    print(f"alpha = {report['alpha']:.6f}")
    print(f"comp_offset_mv = {parameters['comp_offset_v'] * 1e3:.4f}")
    print(f"comp_noise_mv = {parameters['comp_noise_v'] * 1e3:.4f}")
    print(f"settle_residual = {parameters['settle_residual']:.6f}")
    print(f"energy_cvref2 = {model_sim.figure(energy, 'energy_cvref2'):.4f}")
    print(f"energy_reset_cvref2 = {model_sim.figure(energy, 'energy_reset_cvref2'):.4f}")
    print(f"dnl_mid_rms_lsb = {model_sim.figure(dnl, 'dnl_mid_rms_lsb'):.5f}")
    print(f"sndr_db = {spectrum.sndr_db(codes):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, model_sim.ModelError, OSError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
