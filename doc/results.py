import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = {
    "vco": "vco bench, schematic",
    "pump": "pump bench, extracted pump with the schematic bias block, 20 mismatch samples",
    "pump/pump": "pump bench, extracted pump alone, 20 mismatch samples",
    "pumpamp": "pumpamp bench, both amplifiers in the extracted pump with the schematic bias block, loops broken "
               "by Tian's method, at 0.35, 0.60 and 0.85 V",
    "pumpamp.dump_offset": "pumpamp bench, extracted pump with the schematic bias block, at 0.85 V, sigma of 8 "
                           "mismatch samples",
    "pumpamp.dump_ramp": "pumpamp bench, extracted pump with the schematic bias block, vctrl ramped through R1 onto C2 "
                         "at 0.35 V/us",
    "filter/filter": "filter bench, AC impedance of the extracted filter alone",
    "pfd/pfd": "pfd bench, extracted PFD alone between schematic receiver and divider stage, extracted pump as load, "
               "20 mismatch samples",
    "offset": "offset bench, extracted pump, PFD and filter with schematic receivers and bias block, 8 mismatch "
              "samples",
    "offset.monitor": "offset bench, schematic monitor and receivers, extracted PFD, at the extracted pump's zeros, "
                      "8 mismatch samples",
    "flow": "flow bench, routed logic timed at the kit's slow and fast corners with a 5% derate",
    "spur": "spur bench, extracted pump, PFD and filter with schematic window and oscillator",
    "model": "model bench, model fitted to blocks (extracted pump, PFD and filter, other blocks schematic)",
    "model.jitter": "model bench, estimate from .noise device noise and simulated sensitivities (extracted pump and "
                    "filter)",
    "model.lock_": "model bench, cold start of the model fitted to blocks (extracted pump and filter)",
    "outbuf": "outbuf bench, schematic, at -40 and 125 C",
    "bias": "bias bench, schematic, 8 mismatch samples, at -40 and 125 C",
    "window": "window bench, schematic with the bias block's ladder and the extracted filter, 8 mismatch samples",
    "startup": "startup bench, schematic bias block and window with the extracted pump and filter, supplies from 0 V "
               "in 10 ns and in 20 us, 8 mismatch samples",
    "johnson": "johnson bench, schematic, extracted PFD as load, at -40 and 125 C",
    "divider": "divider bench, schematic, extracted PFD as load, at -40 and 125 C",
    "walk": "walk bench, schematic on the bias block, -40 and 125 C",
    "refidle": "refidle bench, schematic receiver, divide-by-4 and monitor input, extracted PFD, source stopped four "
               "ways, 8 mismatch samples",
    "logic": "logic bench, RTL in Icarus around the model",
    "loop.settle": "loop bench, settling run (extracted pump, PFD and filter, behavioural oscillator and dividers "
                   "ahead of the last TSPC stage, bias block as DC)",
    "loop.tran": "loop bench, transistor run (extracted pump, PFD and filter, other blocks schematic)",
    "loop.start": "loop bench, settling and transistor runs (extracted pump and filter)",
    "loop.step": "loop bench, settling run against the model",
    "pump.mismatch_pct_ff_wcs": "pump bench beside fast at ff with wcs passives, 1.26/1.575 V, -40 C, extracted pump "
                                "with the schematic bias block, 20 mismatch samples",
    "outbuf.swing_vppd_ss_bcs": "outbuf bench beside slow at ss with bcs passives and wcs HBTs, 1.14/1.425 V, 125 C, "
                                "schematic",
    "bias.worst_err_pct_fast_hot_low": "bias bench beside fast at ff with bcs passives, 1.14/1.425 V, 125 C, "
                                       "schematic, 8 mismatch samples",
    "bias.worst_err_pct_ff_wcs": "bias bench beside fast at ff with wcs passives, 1.26/1.575 V, -40 C, schematic, 8 "
                                 "mismatch samples",
    **{f"window.trip_inner_{side}_v_slow_cold": "window bench beside slow at ss, wcs, 1.14/1.425 V, -40 C, "
       "schematic with the bias block's ladder and the extracted filter, 8 mismatch samples"
       for side in ("high", "low")},
    "divider.fb_ratio_ss_bcs": "divider bench beside slow at ss with bcs passives and wcs HBTs, 1.14/1.425 V, 125 C, "
                               "schematic, extracted PFD as load",
    "vco.kvco_high_mhz_v_ss_bcs": "vco bench beside slow at ss with bcs passives and wcs HBTs, 1.14/1.425 V, 125 C, "
                                  "code 31, schematic",
    "vco.kvco_high_mhz_v_fast_hot_low": "vco bench beside fast at ff with bcs passives, 1.14/1.425 V, 125 C, code 31, "
                                        "schematic",
    "vco.kvco_high_mhz_v_core_high_analog_low": "vco bench beside tt at 1.26/1.425 V, 125 C, code 31, schematic",
    "refidle.ref_idle_edges_fast_hot_low": "refidle bench beside fast at ff with bcs passives, 1.14/1.425 V, 125 C, "
                                           "schematic receiver and divide-by-4, extracted PFD, 8 mismatch samples",
}


def source(figure):
    for prefix in sorted(SOURCES, key=len, reverse=True):
        if figure.startswith(prefix):
            return SOURCES[prefix]
    return "not run"


def rows(configuration):
    found = []
    for name in (f"signoff/{configuration}.limits.toml", f"signoff/{configuration}.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return " and ".join(parts)


def main(values_csvs, run_name):
    """One table over every configuration, each read from build/signoff/NAME/spec/values.csv."""
    lines = [f"Generated by doc/results.py from the values of `{run_name}`; edit the generator, not this file.", "",
             "| Row | Limit | Unit | tt | slow | fast | Source |", "|---|---|---|---|---|---|---|"]
    for values_csv in values_csvs:
        lines += configuration_rows(Path(values_csv))
    return "\n".join(lines) + "\n"


def configuration_rows(values_csv):
    configuration = values_csv.parts[-3]
    figures = defaultdict(lambda: defaultdict(list))
    with open(values_csv) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].split("/")[0].split("_")[0].rstrip(",")
            figures[record["row"]][corner].append(float(record["value"]))
    lines = []
    for row in rows(configuration):
        cells = []
        for corner in ("tt", "slow", "fast"):
            found = figures[row["name"]].get(corner)
            if corner not in row.get("corners", [corner]):
                cells.append("not held")
            elif not found:
                cells.append("not run")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g}")
        stretch = " (stretch)" if row.get("stretch") else ""
        figure = row["figure"] if configuration == "lacos" else f"{configuration}/{row['figure']}"
        lines.append(f"| {row['name']}{stretch} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {source(figure)} |")
    return lines


if __name__ == "__main__":
    sys.stdout.write(main(sys.argv[2:], sys.argv[1]))
