# ============================================================================
# agreement.py   model codes against the transistor staircase
# ============================================================================

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_dc  # noqa: E402
import model_bench  # noqa: E402
import model_run  # noqa: E402
import staircase  # noqa: E402
from measurement import MeasureError  # noqa: E402

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)


def inline(path, root):
    """A bench file with its own includes written in, paths made absolute."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (Path(path).parent / match.group(1)).resolve()
            if target.parent.name == "benches":
                lines += inline(target, root)
            else:
                lines.append(f".include {target}")
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def staircase_deck(header, netlist, root):
    lines = inline(Path(root) / "benches" / "adc_dc.sp", Path(root).resolve())
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def transistor_codes(path, vdd):
    """Inputs and codes of the sixteen staircase levels."""
    waves = adc_dc.read_waveforms(path, adc_dc.COLUMNS + adc_dc.RESIDUES)
    samples = staircase.STAIRCASE.level_samples()
    volts = [adc_dc.input_of_sample(waves, sample) for sample in samples]
    codes = [adc_dc.code_of_sample(waves, sample, vdd) for sample in samples]
    return volts, codes


def worst_difference(first, second):
    if len(first) != len(second) or not first:
        raise MeasureError("the two code lists differ in length or are empty")
    return max(abs(a - b) for a, b in zip(first, second))


def main():
    try:
        work, header, netlist, vdd, temp, fclk = model_bench.environment()
        root = Path.cwd()
        decks = model_bench.block_decks(work, root, header, netlist, vdd, fclk)
        decks[work / "staircase"] = staircase_deck(header, netlist, root)
        model_bench.run_decks(decks)
        figures, _ = model_bench.block_figures(work, vdd, temp, fclk)
        volts, transistor = transistor_codes(work / "staircase" / "adc_dc.txt", vdd)
        model = model_run.levels(figures, fclk, work / "model", volts)
    except MeasureError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print("transistor_codes: " + " ".join(str(code) for code in transistor))
    print("model_codes: " + " ".join(str(code) for code in model))
    print(f"code_difference_lsb = {worst_difference(transistor, model)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
