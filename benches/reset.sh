#!/bin/sh
# Reset test in Icarus

out=${SIGNOFF_DIR:-build/logic/reset_run}
mkdir -p "$out" || exit 1

# Check the tools and sources
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "reset: $tool not found" >&2; exit 1; }
done
for file in benches/reset_tb.sv model/saawta_model.sv model/saawta_params_tt.svh rtl/saawta_ctrl.sv; do
    test -f "$file" || { echo "reset: $file missing" >&2; exit 1; }
done

# Compile the test, the model and the RTL
echo "reset: compiling"
if ! iverilog -g2012 -Wall -I model -s reset_tb -o "$out/reset_tb.vvp" \
        benches/reset_tb.sv model/saawta_model.sv rtl/saawta_ctrl.sv > "$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    echo "reset: compile failed" >&2
    exit 1
fi

# Run, then insist on the count
echo "reset: running"
vvp -n "$out/reset_tb.vvp" > "$out/reset.log" 2>&1
status=$?
cat "$out/reset.log"
if [ "$status" -ne 0 ] || ! grep -Eq '^unknown_outputs = [0-9]+$' "$out/reset.log"; then
    echo "reset: the test did not finish" >&2
    exit 1
fi
