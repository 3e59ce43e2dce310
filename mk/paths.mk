# Paths and tools, in one place; each can be overridden on the command line.
PYTHON_BASE ?= python3
VENV_HDL    ?= .venv/hdl
VENV_PY     ?= .venv/py
PY          ?= $(VENV_PY)/bin/python
HDLPY       ?= $(VENV_HDL)/bin/python
B           ?= build/cells
PYSRC       := $(wildcard quorumcells/*.py quorumcells/pcells/*.py quorumcells/stick/*.py)
TECHSRC     := tech/template.yaml tech/sky130a.yaml
VIEWSRC     := $(wildcard quorumcells/views/*.py quorumcells/views/templates/*)
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1
NPROC       ?= $(shell nproc)
