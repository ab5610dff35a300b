# calibration logic through the kit's OpenROAD flow

.PHONY: flow
flow:
	python3 flow/run.py
