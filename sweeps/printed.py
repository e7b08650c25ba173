# ===========================================================================
# printed.py    figures and row verdicts that signoff sim printed
# ===========================================================================

import re
import subprocess

SUMMARY = re.compile(r"^(\w+) (\S+(?: \S+=\S+)*): (.*)$")
ROW = re.compile(r"^row (\w+), ([\w ]+?): (.*)$")
FIGURE = re.compile(r"(\w+)=(\S+?)(?:,|$)")
# the views that signoff/dalquad.toml simulates, for the tables' text
VIEWS = "with the main OTA core extracted (capacitance only, fingers merged) and every other block on its schematic"


def simulate(command, log, cwd=None):
    """Run one signoff sim into log, with the command line first and the exit code last."""
    with open(log, "w") as stream:
        stream.write("$ " + " ".join(command) + "\n")
        stream.flush()
        code = subprocess.call(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd)
        stream.write(f"\nexit {code}\n")
    return code


def parse(log, bench):
    """Figures, row verdicts and the reason for a failed run of one bench, from a log of signoff sim."""
    result = {"figures": {}, "rows": {}, "fault": "", "more": ""}
    if not log.is_file():
        result["fault"] = "not run"
        return result
    lines = log.read_text(errors="replace").splitlines()
    for line in lines:
        if match := ROW.match(line):
            result["rows"][match[1]] = (match[2], match[3])
        elif (match := SUMMARY.match(line)) and match[1] == bench:
            text = match[3]
            if "=" not in text or re.search(r"\bfailed\b|ngspice:|no line", text):
                result["fault"] = text
                continue
            text, _, more = text.partition(" and ")
            result["figures"] = dict(FIGURE.findall(text))
            result["more"] = more.split()[0] if more else ""
    if not result["figures"] and not result["fault"]:
        ending = [line for line in lines if line.strip()][-3:]
        result["fault"] = "no figures printed: " + " / ".join(ending)
    return result


def verdict(status, text):
    """A short cell: the worst figure and met or missed, or why there is none."""
    word = "met" if status.startswith("met") else "missed" if status.startswith("missed") else status
    number = re.match(r"(-?[\d.]+(?:e[-+]?\d+)?)", text)
    return f"{float(number[1]):.4g} {word}" if number and word in ("met", "missed") else f"{word}: {text}"


def rst_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text.append("   * - " + "\n     - ".join(cell.replace("\n", " ") or " " for cell in line))
    return "\n".join(text)
