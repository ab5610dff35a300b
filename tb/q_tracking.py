# Q threshold across the F range
import benchlib

F_CODES = [8, 36, 64, 92, 119]
ABOVE = 128


def body(run):
    thresholds = []
    for f_code in F_CODES:
        threshold = benchlib.q_threshold(run, f_code, f"track_{f_code}", above=ABOVE)
        if threshold == ABOVE:
            benchlib.progress(f"F code {f_code}: no oscillation at q_code 127, counted as {ABOVE}")
        else:
            benchlib.progress(f"F code {f_code}: Q threshold at code {threshold}")
        benchlib.figure(f"q_threshold_f{f_code}", threshold)
        thresholds.append(threshold)
    benchlib.figure("q_threshold_min", min(thresholds))
    benchlib.figure("q_threshold_max", max(thresholds))


benchlib.main(body)
