#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# check_tools.sh  Tools and kit that the build and sign-off need
# -----------------------------------------------------------------------------

tools=(ngspice verilator iverilog vvp signoff magic netgen klayout yosys openroad)

# Each tool is looked up on its own, because `command -v a b` succeeds when
# any one of them exists, and bash also reports a file it cannot execute.
missing=()
for tool in "${tools[@]}"; do
  found=$(type -P "$tool")
  [ -n "$found" ] && [ -x "$found" ] || missing+=("$tool")
done

[ -d "${PDK_ROOT:-}/sky130A" ] || missing+=("the sky130A kit under \$PDK_ROOT")
[ -d "${FLOW_HOME:-}" ] || missing+=("the OpenROAD flow under \$FLOW_HOME")

if [ ${#missing[@]} -gt 0 ]; then
  for item in "${missing[@]}"; do
    echo "check_tools: missing $item" >&2
  done
  exit 1
fi
echo "check_tools: ${tools[*]} found, kit and flow in place"
