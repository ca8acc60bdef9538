# Paths and tools shared by the Icarus runners; sourced, not run
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${WORK:-$root/build/logic}
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "error: $tool not found" >&2; exit 2; }
done
