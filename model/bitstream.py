"""A bitstream from the model with ideal integrators, one bit a line, for the decimator's bench."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import characterise  # noqa: E402
import netcaps       # noqa: E402

CYCLES = 40000


def main(path):
    path = pathlib.Path(path)
    work = path.parent / "model_bits"
    work.mkdir(parents=True, exist_ok=True)
    binary = characterise.build_model(work)
    p = characterise.ideal_parameters(netcaps.coefficients())
    # -1 dBFS at 1 kHz, so that the words reach near full scale
    u = 10 ** (-1 / 20) * np.sin(2 * np.pi * 1e3 * np.arange(CYCLES) / 5.12e6)
    bits, _, _ = characterise.run_model(binary, work, "bits", p, u)
    np.savetxt(path, bits, fmt="%d")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bitstream.py OUTPUT")
    try:
        main(sys.argv[1])
    except characterise.BenchError as error:
        sys.exit(f"bitstream: {error}")
