"""The agreement bench: characterise clkgen, ota1, ota2 and the extracted integ1 at signoff's
corner over the whole 231-cycle record, fit the model as the model bench does, and compare the
model's v1 with integ1's over the 200 cycles after the steps, given the same input and the same
recorded bits. It prints agree_pct while integ1 holds its output common mode over the record."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import characterise as ch   # noqa: E402
import netcaps              # noqa: E402

AGREE_START = ch.STEPS_END
AGREE_CYCLES = 200
CYCLES = AGREE_START + AGREE_CYCLES + 1
AGREE_AMPLITUDE = 0.7071   # -3 dBFS, one period over the record
CM_LIMIT = 0.05


def record_inputs(binary, work, coefficients):
    """The steps, then the sine with the bits of an ideal model run on it."""
    u, bits, held, step_cycles = ch.record_inputs(CYCLES)
    n = np.arange(AGREE_CYCLES + 1)
    u[AGREE_START:] = AGREE_AMPLITUDE * np.sin(2 * np.pi * n / AGREE_CYCLES)
    free_bits, _, _ = ch.run_model(binary, work, "bits", ch.ideal_parameters(coefficients), u[AGREE_START:])
    bits[AGREE_START:] = free_bits
    return u, bits, held, step_cycles


def main():
    corner = ch.environment()
    work = pathlib.Path(corner["dir"])
    coefficients = netcaps.coefficients()

    # The bits are forced, so the comparator's offset has no bearing and comp is not simulated.
    blocks = ch.characterise_blocks(work, corner, coefficients, comparator=False)
    binary = ch.build_model(work)
    record = record_inputs(binary, work, coefficients)
    p, v1, cm, terms = ch.fit(work, corner, coefficients, blocks, record, ch.DECKS / "integ_agree.sp")

    # agreement, noise left out as the transistors make none in a transient
    u, bits = record[0], record[1]
    _, v1_model, _ = ch.run_model(binary, work, "agree", p, u[AGREE_START:], bits[AGREE_START:],
                                  v1_start=v1[AGREE_START])
    reference = v1[AGREE_START + 1:AGREE_START + 1 + AGREE_CYCLES]
    model = v1_model[1:AGREE_CYCLES + 1]
    agree_pct = 100 * np.sqrt(np.mean((model - reference) ** 2)) / np.sqrt(np.mean(reference ** 2))
    np.savetxt(work / "agreement.csv", np.column_stack([np.arange(AGREE_CYCLES), reference, model]),
               fmt="%.6e", delimiter=",", header="cycle,v1_transistors_v,v1_model_v", comments="")

    # A held p2 moves the output common mode for a few cycles, so it is judged on the record only.
    cm_error = float(np.max(np.abs(cm[AGREE_START:])))
    if cm_error <= CM_LIMIT:
        print(f"agree_pct = {agree_pct:.4g}")
    else:
        print(f"info: no agree_pct: integ1's output common mode was {cm_error:.3f} V from vcmo over the record")
    print("\n".join(ch.fit_info(coefficients, blocks, p, terms)))


if __name__ == "__main__":
    try:
        main()
    except (ch.BenchError, ch.spice.SimulationError, OSError, ValueError) as error:
        print(f"agreement bench failed: {error}", file=sys.stderr)
        sys.exit(1)
