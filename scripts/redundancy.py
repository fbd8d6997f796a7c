# ============================================================================
# redundancy.py   codes of the converter with moved thresholds
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_dc  # noqa: E402
import measurement  # noqa: E402
import staircase  # noqa: E402

SCHEDULES = {"short": staircase.REDUNDANCY, "full": staircase.REDUNDANCY_FULL}


def stage6_residues(waves, samples, fclk=staircase.FCLK):
    """Stage-6 residue of each sample at the end of its amplify phase, ahead of the flash."""
    residues = []
    for sample in samples:
        time = adc_dc.end_of_amplify(sample, adc_dc.STAGES, fclk)
        residues.append(adc_dc.value_at(waves, "v(xadc.r6p)", time)
                        - adc_dc.value_at(waves, "v(xadc.r6n)", time))
    return residues


def measure(waves, vdd, schedule, fclk=staircase.FCLK):
    result = adc_dc.measure(waves, vdd, schedule, fclk)
    kept = {name: result[name] for name in ("codes", "code_error_lsb", "ideal_error_lsb", "endpoint_gain")}
    residues = stage6_residues(waves, schedule.level_samples(fclk), fclk)
    kept["stage6_residues_mv"] = [1e3 * residue for residue in residues]
    kept["stage6_residue_max_mv"] = 1e3 * max(residues)
    kept["stage6_residue_min_mv"] = 1e3 * min(residues)
    return kept


def report(result):
    return ["codes: " + " ".join(str(code) for code in result["codes"]),
            f"endpoint_gain = {result['endpoint_gain']:.4f}",
            f"code_error_lsb = {result['code_error_lsb']:.3f}",
            f"ideal_error_lsb = {result['ideal_error_lsb']:.0f}",
            "stage6_residues_mv: " + " ".join(f"{residue:.1f}" for residue in result["stage6_residues_mv"]),
            f"stage6_residue_max_mv = {result['stage6_residue_max_mv']:.1f}",
            f"stage6_residue_min_mv = {result['stage6_residue_min_mv']:.1f}"]


def main(argv):
    if len(argv) < 2 or argv[1] not in SCHEDULES:
        print(f"redundancy: first argument must be one of {', '.join(SCHEDULES)}", file=sys.stderr)
        return 2
    schedule = SCHEDULES[argv[1]]
    columns = adc_dc.COLUMNS + adc_dc.RESIDUES
    return measurement.run([argv[0]] + argv[2:], "redundancy.txt",
                           lambda path, vdd: measure(adc_dc.read_waveforms(path, columns), vdd, schedule,
                                                     adc_dc.bench_clock()),
                           report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
