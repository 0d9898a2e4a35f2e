# Shared parts of the independent checks

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
results = []


class CheckError(RuntimeError):
    pass


def report(name, ok, detail):
    results.append(ok)
    print(("PASS " if ok else "FAIL ") + name + ": " + detail, flush=True)


def run(words):
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CheckError("%s exited with %d: %s" % (" ".join(words), done.returncode, done.stderr.strip()[-400:]))
    return done.stdout


def kearc(*words):
    return run([os.path.join(ROOT, "bin", "kearc")] + list(words))


def expect_failure(label, action):
    # A broken run, a garbled input or a short output must raise, never pass
    try:
        action()
    except CheckError as problem:
        report("broken-" + label, True, "refused: %s" % problem)
        return
    report("broken-" + label, False, "accepted")
