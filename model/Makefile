# txclock loop model

ROOT := $(abspath $(CURDIR)/..)
BUILD := $(ROOT)/build/model
OBJ ?= $(BUILD)/obj
BINARY := $(OBJ)/txclock_model
PYTHON ?= python3
CORNER ?= tt

RTL_DIR ?= $(ROOT)/rtl
RTL := $(wildcard $(RTL_DIR)/*.sv)
SOURCES := model_pkg.sv model_reference.sv model_dco.sv model_divider.sv model_tdc.sv \
           model_duty.sv txclock_model.sv

VERILATOR_FLAGS := --cc --exe --build -j 2 --assert --no-timing \
                   --x-assign unique --x-initial unique -Wno-fatal \
                   --top-module txclock_model -CFLAGS -O2

.PHONY: all build run clean

all: run

build: $(BINARY)

$(BINARY): $(SOURCES) main.cpp $(RTL) Makefile
	@mkdir -p $(OBJ)
	verilator $(VERILATOR_FLAGS) --Mdir $(OBJ) -o txclock_model \
	    $(SOURCES) $(RTL) main.cpp

run: $(BINARY)
	$(PYTHON) $(ROOT)/scripts/model_run.py --corner $(CORNER)

clean:
	rm -rf $(BUILD)
