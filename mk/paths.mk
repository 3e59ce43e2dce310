# Paths and tools, in one place; each can be overridden on the command line.
PYTHON_BASE ?= python3
VENV_HDL    ?= .venv/hdl
VENV_PY     ?= .venv/py
PY          ?= $(VENV_PY)/bin/python
HDLPY       ?= $(VENV_HDL)/bin/python
B           ?= build/cells
# the corner of the one-cell, one-step commands (make char CELL=c CORNER=k); the
# build runs every corner the spec lists (build/cells.mk, from the spec)
CORNER      ?= tt_025C_0v50
PYSRC       := quorumcells/config.py quorumcells/tools.py $(wildcard quorumcells/pcells/*.py quorumcells/stick/*.py)
TECHSRC     := tech/template.yaml tech/sky130a.yaml
FAMSRC      := quorumcells/families.py quorumcells/stategraph.py quorumcells/logic.py quorumcells/cards.py
VIEWSRC     := $(wildcard quorumcells/views/*.py quorumcells/views/templates/*) $(FAMSRC)
SIGNOFFSRC  := $(wildcard quorumcells/signoff/*.py quorumcells/signoff/tcl/*.tcl)
# the function gate's own source: a change to it re-runs the function tests alone
FUNCSRC     := quorumcells/char/function.py
CHARSRC     := $(filter-out $(FUNCSRC),$(wildcard quorumcells/char/*.py quorumcells/char/decks/*)) $(FAMSRC)
# the bound of one CDL writer run (the Hdl21 venv's Python), in seconds: far above
# its usual second or two (quorumcells library specification, §8, bounds)
CDL_BOUND_S ?= 300
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1
# jobs at once: the cores there are (nproc obeys OMP_NUM_THREADS, set to 1 above)
NPROC       ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
