# Deck templates and ngspice runs of the command benches

import re
import resource
import subprocess

# ngspice lines that void a run
FAILURES = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                      r"no such vector|cannot open|unable to open|singular matrix", re.I | re.M)


class BenchError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def fill(folder, template, values):
    text = (folder / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if leftover := re.findall(r"@[A-Z_0-9]+@", text):
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(leftover)))}")
    return text


def run_ngspice(folder, name, deck):
    """Run one deck in the bench folder; returns its log's text and its CPU seconds."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (found := FAILURES.search(text)):
        reason = f"exit code {done.returncode}" if done.returncode else found.group(0).strip()
        raise BenchError(f"ngspice failed on {name}.sp ({reason}); see {log}")
    return text, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
