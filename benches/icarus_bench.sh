#!/bin/sh
# Icarus testbench of the conversion control with the model
# usage: sh benches/icarus_bench.sh NAME FIGURE, for benches/NAME_tb.sv printing "FIGURE = N"

name=${1:?testbench name}
figure=${2:?figure name}
out=${SIGNOFF_DIR:-build/logic/$name}
mkdir -p "$out" || exit 1

# Check the tools and sources
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "$name: $tool not found" >&2; exit 1; }
done
for file in "benches/${name}_tb.sv" model/saawta_model.sv model/saawta_params_tt.svh rtl/saawta_ctrl.sv; do
    test -f "$file" || { echo "$name: $file missing" >&2; exit 1; }
done

# Compile the testbench, the model and the RTL
echo "$name: compiling"
if ! iverilog -g2012 -Wall -I model -s "${name}_tb" -o "$out/${name}_tb.vvp" \
        "benches/${name}_tb.sv" model/saawta_model.sv rtl/saawta_ctrl.sv > "$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    echo "$name: compile failed" >&2
    exit 1
fi

# Run, then insist on the count
echo "$name: running"
vvp -n "$out/${name}_tb.vvp" +seed=1 > "$out/$name.log" 2>&1
status=$?
cat "$out/$name.log"
if [ "$status" -ne 0 ] || ! grep -Eq "^$figure = [0-9]+\$" "$out/$name.log"; then
    echo "$name: the testbench did not finish" >&2
    exit 1
fi
