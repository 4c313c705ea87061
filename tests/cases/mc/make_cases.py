"""Writes the run folders of the mismatch report's tests.

Run from the project's root: python3 tests/cases/mc/make_cases.py OUT_DIR
"""

import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SAMPLES = 3
HEADER = "row,where,value,unit,netlist"

# per corner, samples 1 to 3; None is a run that printed no value
RESIDUAL_MV = {
    "tt": [1.2, 0.8, 1.6],
    "ss_cold": [0.9, 1.1, 1.0],
    "ss_hot": [1.4, 2.3, 0.7],
    "ff_hot": [1.9, 1.3, 0.5],
}
DECISION_NS = {
    "tt": [1.9, 1.8, 2.0],
    "ss_cold": [2.2, 2.4, 2.1],
    "ss_hot": [2.5, 2.6, 2.4],
    "ff_hot": [1.5, 1.6, None],
}
CAL_CLOCKS = 42
SNDR_DB = {
    "tt": [78.1, 77.4, 79.0],
    "ss_cold": [76.2, 75.1, 77.7],
    "ss_hot": [73.0, 71.5, 74.2],
    "ff_hot": [78.8, 77.9, 78.3],
}
SNDR_NOMINAL_DB = 78.0

# offsets of the four comparators before trim; None is a sample whose run folder is missing
OFFSETS_BEFORE_MV = {
    "tt": [[3.1, -7.4, 12.0, -4.4], [0.5, 2.2, -1.8, 6.3], [-9.9, 4.1, 2.0, 0.0]],
    "ss_cold": [[5.0, -5.5, 3.3, 1.1], [-14.2, 8.8, 0.4, -2.6], [7.7, 7.0, -3.0, 2.5]],
    "ss_hot": [[2.0, 2.0, -2.0, -2.0], [11.1, -6.6, 4.4, 3.3], [-26.5, 4.0, 1.0, 8.2]],
    "ff_hot": [[1.5, -0.5, 18.6, -3.2], None, [-6.0, 5.0, -24.0, 2.2]],
}


def worst_of(values):
    return max(abs(value) for value in values)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def cal_rows():
    rows = []
    for corner in CORNERS:
        for index in range(SAMPLES):
            where = f"{corner} sample {index + 1}"
            residual = RESIDUAL_MV[corner][index]
            rows.append(f"residual_offset,{where},{residual},mV,configured")
            rows.append(f"residual_offset_stretch,{where},{residual},mV,configured")
            if DECISION_NS[corner][index] is not None:
                rows.append(f"decision_time,{where},{DECISION_NS[corner][index]},ns,configured")
            rows.append(f"cal_clocks,{where},{CAL_CLOCKS},clocks,configured")
            offsets = OFFSETS_BEFORE_MV[corner][index]
            if offsets is not None:
                rows.append(f"offset_before_trim,{where},{worst_of(offsets)},mV,configured")
    return rows


def model_rows():
    rows = ["sndr_nominal,tt,%s,dB,configured" % SNDR_NOMINAL_DB]
    for corner in CORNERS:
        for index in range(SAMPLES):
            where = f"{corner} sample {index + 1}"
            rows.append(f"sndr,{where},{SNDR_DB[corner][index]},dB,configured")
            rows.append(f"sndr_stretch,{where},{SNDR_DB[corner][index]},dB,configured")
    return rows


def write_runs(run_cal, run_model, cal_lines, model_lines):
    for corner in CORNERS:
        for index in range(SAMPLES):
            folder = f"{corner}_sample_{index + 1}"
            write(run_cal / "spec" / "cal" / folder / "run.log", "")
            offsets = OFFSETS_BEFORE_MV[corner][index]
            if offsets is not None:
                figures = "".join(f"offset_before{c}_mv = {value}\n" for c, value in enumerate(offsets))
                write(run_cal / "spec" / "cal_before" / folder / "post.log", figures + "adder_scale = 0.1\n")
            write(run_model / "spec" / "model" / folder / "command.log",
                  f"sndr_db = {SNDR_DB[corner][index]}\n")
    if cal_lines is not None:
        write(run_cal / "spec" / "values.csv", "\n".join(cal_lines) + "\n")
    if model_lines is not None:
        write(run_model / "spec" / "values.csv", "\n".join(model_lines) + "\n")


# each case: lines of the cal values table and of the model values table (None: no table)
def cases():
    cal = [HEADER] + cal_rows()
    model = [HEADER] + model_rows()
    garbled = [line.replace("2.3,mV", "2.3x,mV") for line in cal]
    return {
        "small": (cal, model),
        "garbled_value": (garbled, model),
        "bad_header": (["row,where,value,unit"] + cal[1:], model),
        "short_line": (cal + ["cal_clocks,tt sample 1"], model),
        "bad_where": (cal + ["cal_clocks,tt/sample 1,42,clocks,configured"], model),
        "twice": (cal + [cal[1]], model),
        "no_table": (None, model),
        "empty_row": ([line for line in cal if not line.startswith("decision_time,")], model),
        "empty_model": (cal, [HEADER]),
    }


def write_case(name, destination):
    cal_lines, model_lines = cases()[name]
    run_cal = Path(destination) / name / "mc_cal"
    run_model = Path(destination) / name / "mc_model"
    write_runs(run_cal, run_model, cal_lines, model_lines)
    return run_cal, run_model


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/cases/mc/make_cases.py OUT_DIR")
    for case in cases():
        print(*write_case(case, sys.argv[1]))
