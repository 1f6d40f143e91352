# Sourced by the char/run_* scripts after they set $tool to their own name:
# the kit's combined library, a work folder set for one ngspice thread, and
# a run that fails on a failed exit or on an error or warning in its log.
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$lib" ] || { echo "$tool: no library at $lib" >&2; exit 1; }

# Makes $work, removed on exit, with an .spiceinit for one thread.
start_work() {
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$work/.spiceinit"
}

# run_ngspice DECK WHAT: runs DECK in $work into ngspice.log; WHAT names the run.
run_ngspice() {
  if ! (cd "$work" && OMP_NUM_THREADS=1 ngspice -b "$1" > ngspice.log 2>&1); then
    tail -20 "$work/ngspice.log" >&2
    echo "$tool: ngspice failed on $2" >&2
    exit 1
  fi
  if grep -i -E "error|warning" "$work/ngspice.log" >&2; then
    echo "$tool: ngspice reported the lines above on $2" >&2
    exit 1
  fi
}
