# Trim check
import benchlib


def body(run):
    found = benchlib.trim(run)
    for key in ("f_code", "q_code", "threshold", "q"):
        benchlib.figure(key, found[key])
    benchlib.figure("f0_mhz", found["f0"] / 1e6)


benchlib.main(body)
