"""Gulf model sweep: supply, code and corner through the read-error model"""
import math
import re
import sys
from pathlib import Path

from gulf import model

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SUPPLIES = [0.8, 1.0]
NAME = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", re.M)
# printed name, unit factor, parameter
PRINTED = [("c_rbl_ff", 1e-15, "c_rbl"), ("i_read_ua", 1e-6, "i_read"), ("i_leak_na", 1e-9, "i_leak"),
           ("t_read_ns", 1e-9, "t_read"), ("t_leak_ns", 1e-9, "t_leak"), ("k_pre_mv", 1e-3, "k_pre"),
           ("k_kick_mv", 1e-3, "k_kick"),
           ("k_ref_mv", 1e-3, "k_ref"), ("sigma_os_mv", 1e-3, "sigma_os"), ("sigma_n_mv", 1e-3, "sigma_n"),
           ("sigma_i_na", 1e-9, "sigma_i"), ("e_zero_mv", 1e-3, "e_zero"), ("e_one_mv", 1e-3, "e_one"),
           ("t_decide_ns", 1e-9, "t_decide")]


class SweepError(RuntimeError):
    """A model run whose parameters cannot be read."""


def transistor_windows(log_text):
    """The slice's margins at the trimmed code, in mV, that the model bench compares the model with."""
    found = dict(NAME.findall(log_text))
    try:
        return float(found["transistor_high_mv"]), float(found["transistor_low_mv"])
    except KeyError as error:
        raise SweepError(f"not in the log: {error.args[0]}") from None
    except ValueError:
        raise SweepError("unreadable transistor window") from None


def parameters(log_text, vdd):
    """Model parameters and the trimmed code from one model bench log."""
    found = {}
    for key, word in NAME.findall(log_text):
        try:
            found[key] = float(word)
        except ValueError:
            raise SweepError(f"unreadable value: {key} = {word}") from None
    missing = [name for name, _, _ in PRINTED if name not in found] + \
        [f"ratio_code{code}" for code in range(model.CODES) if f"ratio_code{code}" not in found]
    if "trim_code" not in found:
        missing.append("trim_code")
    if missing:
        raise SweepError(f"not in the log: {', '.join(missing)}")
    values = {parameter: found[name] * scale for name, scale, parameter in PRINTED}
    ratios = tuple(found[f"ratio_code{code}"] for code in range(model.CODES))
    return model.Parameters(vdd=vdd, ratios=ratios, **values), int(found["trim_code"])


def run_log(root, corner, vdd):
    """Where `make model-sweep` leaves the model bench's log of one corner and supply."""
    return Path(root) / f"model_sweep.{corner}" / "spec" / "model" / f"{corner}_vdd_{vdd}" / "command.log"


def rows(root):
    """One row a corner, supply and code; a run that failed gives one row that says so."""
    table = []
    for corner in CORNERS:
        for vdd in SUPPLIES:
            log = run_log(root, corner, vdd)
            try:
                if not log.exists():
                    raise SweepError(f"no run at {corner}, {vdd} V ({log})")
                p, trimmed = parameters(log.read_text(), vdd)
                transistor = transistor_windows(log.read_text())
            except (SweepError, model.ModelError) as error:
                table.append({"corner": corner, "vdd": vdd, "code": "", "failure": str(error)})
                continue
            for code in range(model.CODES):
                w_high, w_low = model.windows(p, code)
                table.append({"corner": corner, "vdd": vdd, "code": code, "trimmed": code == trimmed,
                              "w_high_mv": w_high * 1e3, "w_low_mv": w_low * 1e3, "sigma_mv": model.sigma(p) * 1e3,
                              "p_bit": model.bit_failure(p, code), "p_word": model.word_failure(p, code),
                              "transistor": transistor if code == trimmed else None, "failure": ""})
    return table


def write(table, csv_path, markdown_path, label):
    lines = ["corner,vdd,code,w_high_mv,w_low_mv,sigma_mv,p_bit,p_word"]
    text = [f"# Model sweep\n\nMade by gulf/model_sweep.py from {label}. Windows are the model's W_high and "
            "W_low at the decision; P is the model's bit and word failure probability. The trimmed code of "
            "each run is marked with an asterisk, and beside it are the margins of the transistor read of "
            "the same slice that the model bench compares the model's windows with.\n",
            "| corner | VDD (V) | code | W_high (mV) | W_low (mV) | sigma (mV) | P_bit | P_word | "
            "transistors, high and low (mV) |",
            "|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for row in table:
        if row["failure"]:
            failures.append(f"- {row['corner']}, {row['vdd']} V: {row['failure']}")
            continue
        lines.append(f"{row['corner']},{row['vdd']},{row['code']},{row['w_high_mv']:.2f},{row['w_low_mv']:.2f},"
                     f"{row['sigma_mv']:.3f},{row['p_bit']:.4e},{row['p_word']:.4e}")
        mark = "*" if row["trimmed"] else ""
        transistor = "" if row["transistor"] is None else "{:.1f}, {:.1f}".format(*row["transistor"])
        text.append(f"| {row['corner']} | {row['vdd']} | {row['code']}{mark} | {row['w_high_mv']:.1f} | "
                    f"{row['w_low_mv']:.1f} | {row['sigma_mv']:.1f} | {row['p_bit']:.2e} | {row['p_word']:.2e} | "
                    f"{transistor} |")
    text.append("\n## Runs that failed\n")
    text += failures or ["None."]
    Path(csv_path).write_text("\n".join(lines) + "\n")
    Path(markdown_path).write_text("\n".join(text) + "\n")
    return failures


def main(runs, csv_path, markdown_path, label):
    print(f"model sweep: reading runs in {runs}", flush=True)
    table = rows(runs)
    failures = write(table, csv_path, markdown_path, label)
    done = len({(row["corner"], row["vdd"]) for row in table if not row["failure"]})
    print(f"model sweep: {done} runs, {len(failures)} failed; wrote {csv_path} and {markdown_path}")
    if done == 0:
        raise SweepError("no model run could be read")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:4], sys.argv[4] if len(sys.argv) > 4 else "the model bench's runs")
    except (SweepError, TypeError) as error:
        print(f"model sweep: {error}", file=sys.stderr)
        sys.exit(1)
