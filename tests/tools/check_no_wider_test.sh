#!/usr/bin/env bash
set -u
root="$(cd "$(dirname "$0")/../.." && pwd)"
tool="$root/tools/check-no-wider"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

printf '[models]\nwaveform = [[0, 0], [1, 1]]\n' > "$work/plain.toml"
printf '[models]\nwider = {slew = {factor = 2, reason = "x"}}\n' > "$work/inline.toml"
printf '[models.wider]\nslew = {factor = 2, reason = "x"}\n' > "$work/table.toml"

"$tool" "$work/plain.toml" > /dev/null 2>&1 || { echo "plain configuration failed"; failures=$((failures + 1)); }
"$tool" "$work/inline.toml" > /dev/null 2>&1 && { echo "inline wider passed"; failures=$((failures + 1)); }
"$tool" "$work/table.toml" > /dev/null 2>&1 && { echo "table wider passed"; failures=$((failures + 1)); }
"$tool" "$work/absent.toml" > /dev/null 2>&1 && { echo "missing configuration passed"; failures=$((failures + 1)); }
"$tool" "$root/signoff/workingload.toml" || { echo "the project's configuration sets a wider bound"; failures=$((failures + 1)); }
exit $failures
