# Saturation margins of every conveyor device at the extreme corners

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

.PHONY: headroom

headroom: netlists
	PDK_ROOT=$(PDK_ROOT) OMP_NUM_THREADS=1 $(PYTHON_EXE) tools/headroom.py
