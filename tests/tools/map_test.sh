#!/usr/bin/env bash
set -u
root="$(cd "$(dirname "$0")/../.." && pwd)"
map="$root/synth/map"
library="$root/lib/tt/workingload_R_tt.lib"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# copies the library without one cell's group, and fails when the cell is not in it
drop() {
    local cell=$1 from=$2 to=$3
    awk -v cell="$cell" '
        !inside && $0 ~ "^[[:space:]]*cell[[:space:]]*\\([[:space:]]*\"?" cell "\"?[[:space:]]*\\)" {
            inside = 1; found = 1; depth = 0
        }
        inside {
            line = $0
            depth += gsub(/\{/, "", line)
            depth -= gsub(/\}/, "", line)
            if (depth <= 0) inside = 0
            next
        }
        { print }
        END { if (!found || inside) exit 1 }
    ' "$from" > "$to.part" && mv "$to.part" "$to"
}

# runs the mapping and checks its status and that its output holds the given text
expect() {
    local want=$1 text=$2 name=$3
    shift 3
    local output got
    output=$("$@" 2>&1)
    got=$?
    if { [ "$want" = pass ] && [ $got -ne 0 ]; } || { [ "$want" = fail ] && [ $got -eq 0 ]; }; then
        echo "expected $want: $name"
        printf '%s\n' "$output" | sed 's/^/  /'
        failures=$((failures + 1))
    elif ! printf '%s\n' "$output" | grep -q -F -e "$text"; then
        echo "$name: the output does not hold \"$text\""
        printf '%s\n' "$output" | sed 's/^/  /'
        failures=$((failures + 1))
    fi
}

# whole library
cp "$library" "$work/whole.lib"
expect pass "maps to" "whole library" "$map" "$work/whole.lib" "$work/whole.v"

# dropped cells
for cell in INVx1 NAND2xp5; do
    if drop "${cell}_ASAP7_75t_R" "$library" "$work/no_$cell.lib"; then
        expect fail "lacks ${cell}_ASAP7_75t_R" "library without $cell" "$map" "$work/no_$cell.lib" "$work/no_$cell.v"
    else
        echo "$library holds no ${cell}_ASAP7_75t_R to drop"
        failures=$((failures + 1))
    fi
done
if drop AOI22xp5_ASAP7_75t_R "$library" "$work/no_AOI22xp5.lib"; then
    expect pass "maps to" "library without AOI22xp5" "$map" "$work/no_AOI22xp5.lib" "$work/no_AOI22xp5.v"
else
    echo "$library holds no AOI22xp5_ASAP7_75t_R to drop"
    failures=$((failures + 1))
fi

# a library written again in place
# With its SCL cache on, Yosys 0.69 mapped with a cell that had been dropped in place from a
# library file it had read before. So a cell that the first mapping uses is dropped in place
# and the copy mapped again.
cp "$library" "$work/rewritten.lib"
if "$map" "$work/rewritten.lib" "$work/rewritten.v" > "$work/rewritten.out" 2>&1; then
    used=$(sed -n -E 's/^  ([A-Za-z0-9_]+) +[0-9]+$/\1/p' "$work/rewritten.out" | grep -v -E '^(INVx1|NAND2xp5)_' | head -n 1)
else
    used=""
fi
if [ -z "$used" ]; then
    echo "the copy to rewrite maps to no cell besides INVx1 and NAND2xp5"
    sed 's/^/  /' "$work/rewritten.out"
    failures=$((failures + 1))
elif drop "$used" "$work/rewritten.lib" "$work/rewritten.part"; then
    cat "$work/rewritten.part" > "$work/rewritten.lib"
    expect pass "maps to" "library rewritten without $used" "$map" "$work/rewritten.lib" "$work/rewritten.v"
    if grep -q -w -F "$used" "$work/rewritten.v" 2> /dev/null; then
        echo "library rewritten without $used: the netlist still uses it"
        failures=$((failures + 1))
    fi
else
    echo "cannot drop $used from the copy of $library"
    failures=$((failures + 1))
fi

# broken inputs
expect fail "$work/absent.lib is missing" "missing library" "$map" "$work/absent.lib" "$work/absent.v"
# Yosys 0.69 meets a file cut short with a syntax error or with an assertion of its
# Liberty parser, by where the cut falls, so either error line passes here.
head -c $(( $(stat -c %s "$library") - 500 )) "$library" > "$work/cut.lib"
expect fail "yosys failed on $work/cut.lib: ERROR: " "library cut short" \
    "$map" "$work/cut.lib" "$work/cut.v"
sed '0,/^  cell (/s//  junk junk ;\n  cell (/' "$library" > "$work/junk.lib"
expect fail "yosys failed on $work/junk.lib: ERROR: Syntax error in liberty file" "garbled library" \
    "$map" "$work/junk.lib" "$work/junk.v"
printf 'library (mixed) {\n  cell (INVx1_ASAP7_75t_R) { }\n  cell (NAND2xp5_ASAP7_75t_L) { }\n}\n' > "$work/mixed.lib"
expect fail "does not hold the cells of one ASAP7 flavour" "two flavours" "$map" "$work/mixed.lib" "$work/mixed.v"
expect fail "yosys is not on the PATH" "missing yosys" env PATH="$work/empty" "$BASH" "$map" "$work/whole.lib" "$work/empty.v"

# outcomes of Yosys that the check must not pass
# A fake yosys first on the PATH copies a prepared log and netlist and exits with a prepared status.
# It reads no library, so a library of two empty cells passes the check of the needed cells.
mkdir -p "$work/fake"
printf 'library (fake) {\n  cell (INVx1_ASAP7_75t_R) { }\n  cell (NAND2xp5_ASAP7_75t_R) { }\n}\n' > "$work/fake.lib"
cat > "$work/fake/yosys" <<'EOF'
#!/usr/bin/env bash
fake=$(dirname "$0")
cp "$fake/log" "$3"
cp "$fake/netlist" "${5##* }"
exit "$(cat "$fake/status")"
EOF
chmod +x "$work/fake/yosys"
fake() {
    local status=$1 log=$2 body=$3
    echo "$status" > "$work/fake/status"
    printf '%s\n' "$log" > "$work/fake/log"
    printf 'module adder_parity_majority(a, y);\n  input a;\n  wire a;\n  output y;\n  wire y;\n%s\nendmodule\n' \
        "$body" > "$work/fake/netlist"
    PATH="$work/fake:$PATH" "$map" "$work/fake.lib" "$work/fake.v"
}
mapped='  INVx1_ASAP7_75t_R _0_ (
    .A(a),
    .Y(y)
  );'
unmapped='  \$_NOT_ _0_ (
    .A(a),
    .Y(y)
  );'
expect pass "maps to" "fake mapping" fake 0 "End of script." "$mapped"
expect fail "yosys exited with status 139" "crash" fake 139 "" ""
expect fail "does not reach the end of its script" "unfinished log" fake 0 "Dumping module" "$mapped"
expect fail 'uses \$_NOT_' "unmapped gate" fake 0 "End of script." "$unmapped"
expect fail 'line 6, "  assign y = ~a;"' "unmapped expression" fake 0 "End of script." "  assign y = ~a;"
expect fail "holds no cell" "empty netlist" fake 0 "End of script." "  assign y = a;"

exit $failures
