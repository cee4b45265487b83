#!/bin/sh
# Conversion control testbench in Icarus

out=${SIGNOFF_DIR:-build/logic/run}
mkdir -p "$out" || exit 1

# Check the tools and sources
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "logic: $tool not found" >&2; exit 1; }
done
for file in benches/logic_tb.sv model/saawta_model.sv model/saawta_params_tt.svh rtl/saawta_ctrl.sv; do
    test -f "$file" || { echo "logic: $file missing" >&2; exit 1; }
done

# Compile the testbench, the model and the RTL
echo "logic: compiling"
if ! iverilog -g2012 -Wall -I model -s logic_tb -o "$out/logic_tb.vvp" \
        benches/logic_tb.sv model/saawta_model.sv rtl/saawta_ctrl.sv > "$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    echo "logic: compile failed" >&2
    exit 1
fi

# Run, then insist on a count of failures
echo "logic: running"
vvp -n "$out/logic_tb.vvp" +seed=1 > "$out/logic.log" 2>&1
status=$?
cat "$out/logic.log"
if [ "$status" -ne 0 ] || ! grep -Eq '^failures = [0-9]+$' "$out/logic.log"; then
    echo "logic: the testbench did not finish" >&2
    exit 1
fi
