"""Print the benches' own lines while signoff runs them: what each command.log under a folder gains.

signoff prints a group's result once all its runs are done, so a long bench would show nothing for
half an hour; the benches print each cycle or step as it ends, and this shows it. Logs there at the
start are old ones and are skipped; signoff empties its folder and writes new ones.
"""
import sys
import time
from pathlib import Path


def poll(root, seen):
    """New whole lines of every command.log under root, each with its run's name; updates seen."""
    lines = []
    for log in sorted(Path(root).glob("**/command.log")):
        try:
            key = (log, log.stat().st_ino)
            text = log.read_text(errors="replace")
        except OSError:
            continue
        complete = text[:text.rfind("\n") + 1]
        start = seen.get(key, 0)
        if len(complete) < start:
            start = 0
        run = f"{log.parent.parent.name}/{log.parent.name}"
        lines += [f"[{run}] {line}" for line in complete[start:].splitlines() if line.strip()]
        seen[key] = len(complete)
    return lines


def main(root, interval=5.0):
    seen = {}
    poll(root, seen)
    while True:
        time.sleep(interval)
        for line in poll(root, seen):
            print(line, flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m gulf.follow FOLDER")
    try:
        main(sys.argv[1])
    except KeyboardInterrupt:
        pass
