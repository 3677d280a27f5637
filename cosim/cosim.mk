# Sequencer for ngspice's d_cosim, and the production trim on the short netlist.
# Included by the Makefile. make trim CORNER=tt SEED=3 (SEED optional).

COSIM := build/cosim
COSIM_SOURCES := cosim/trim_seq_cosim.v rtl/trim_seq.sv

.PHONY: cosim trim

cosim: $(COSIM)/trim_seq_cosim.spice

# vlnggen refuses to run beside a stale inputs.h, so the folder is built afresh. It orders
# the ports by width, which the deck's pin lists assume, so the headers are checked.
# ngspice cannot expand $ROOT in a model string, so the model line is written here with
# the library's absolute path and the netlist includes it through $ROOT.
$(COSIM)/trim_seq_cosim.spice: $(COSIM_SOURCES) cosim/cosim.mk
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	cd $(COSIM) && ngspice -- vlnggen --top-module trim_seq_cosim $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) \
	  > vlnggen.log 2>&1 < /dev/null
	@test -s $(COSIM)/trim_seq_cosim.so || { echo "vlnggen built no library, see $(COSIM)/vlnggen.log"; exit 1; }
	@cd $(COSIM)/trim_seq_cosim_obj_dir && \
	  test "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*,[0-9]*,0)' inputs.h | tr '\n' ' ')" = "VL_DATA(8,control_in,5,0) VL_DATA(,trim_in,31,0) " -a \
	       "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*,[0-9]*,0)' outputs.h | tr '\n' ' ')" = "VL_DATA(8,status_out,5,0) VL_DATA(,dac_out,31,0) " || \
	  { echo "vlnggen ordered the ports of trim_seq_cosim otherwise than spice/hoofold.spice expects"; exit 1; }
	echo '.model trim_seq_cosim d_cosim simulation="$(CURDIR)/$(COSIM)/trim_seq_cosim.so" delay=10p' > $@

trim: setup netlist extract cosim
	$(VPYTHON) -m hoofold.trim --corner $(CORNER) $(if $(SEED),--seed $(SEED))
