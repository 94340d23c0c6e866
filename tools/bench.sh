#!/usr/bin/env bash
# bench.sh -- the benchmark of the characterisation's cost (a figure for
# the README, never a test): the default job cold (an empty ngspice cache)
# for one cell on the 3x3 grid (input slews 10 40 160 ps, loads 1.44 5.76
# 23.04 fF), with the tree at a base commit (checked out as a git worktree
# under DIR) and with this tree, one after the other on the same cores, in
# turns: base, this, base, this, ... ROUNDS times.
#
#   tools/bench.sh BASE CELL JOBS DIR [ROUNDS]     (make bench)
#
# For each run it prints the ngspice runs (the characterisation's own
# count), the core-seconds of the whole job (user + system time of
# bin/clash and every process it waited for, from /usr/bin/time), the
# wall time, and the share of the core-seconds spent inside ngspice (each
# ngspice run timed by /usr/bin/time through a wrapper first on PATH);
# then the medians of each tree and the ratios base / this.
set -euo pipefail
if [ $# -lt 4 ]; then
    echo "usage: tools/bench.sh BASE CELL JOBS DIR [ROUNDS]" >&2
    exit 2
fi
base=$1 cell=$2 jobs=$3 dir=$4 rounds=${5:-1}
top=$(cd "$(dirname "$0")/.." && pwd)
for tool in /usr/bin/time git ngspice tclsh; do
    command -v "$tool" >/dev/null || { echo "bench: $tool is missing" >&2; exit 1; }
done
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
real_ngspice=$(command -v ngspice)

# The base tree, as a detached worktree of this repository.
if [ ! -d "$dir/base" ]; then
    git -C "$top" worktree add --detach "$dir/base" "$base" >/dev/null 2>&1 \
        || { echo "bench: can't check out $base into $dir/base" >&2; exit 1; }
fi
git -C "$dir/base" checkout --detach -q "$base"

# The wrapper: every ngspice run appends its user and system seconds.
mkdir -p "$dir/bin"
cat > "$dir/bin/ngspice" <<EOF
#!/usr/bin/env bash
exec /usr/bin/time -a -o "\$BENCH_NGSPICE_LOG" -f "%U %S" "$real_ngspice" "\$@"
EOF
chmod +x "$dir/bin/ngspice"

# run TREE NAME: one cold characterisation; prints "runs core wall ngspice".
run() {
    local tree=$1 name=$2 out="$dir/$2"
    rm -rf "$out"
    mkdir -p "$out"
    local t0 t1
    t0=$(date +%s.%N)
    BENCH_NGSPICE_LOG="$out/ngspice.times" PATH="$dir/bin:$PATH" \
        /usr/bin/time -o "$out/job.time" -f "%U %S" \
        "$tree/bin/clash" characterise -cell "$cell" -slews "10 40 160" \
        -loads "1.44 5.76 23.04" -out "$out" -jobs "$jobs" \
        > "$out/stdout" 2> "$out/stderr" \
        || { echo "bench: the $name job failed (see $out/stderr)" >&2; exit 1; }
    t1=$(date +%s.%N)
    local runs core ng
    runs=$(sed -n 's/.*(ngspice: \([0-9]*\) run,.*/\1/p' "$out/stdout")
    [ -n "$runs" ] || { echo "bench: no ngspice count in $out/stdout" >&2; exit 1; }
    core=$(awk '{s += $1 + $2} END {printf "%.1f", s}' "$out/job.time")
    ng=$(awk '/^[0-9.]+ [0-9.]+$/ {s += $1 + $2} END {printf "%.1f", s}' "$out/ngspice.times")
    echo "$runs $core $(awk -v a="$t0" -v b="$t1" 'BEGIN {printf "%.1f", b - a}') $ng"
}

printf "%-6s %5s %8s %10s %8s %9s\n" tree round runs core_s wall_s ngspice_share
: > "$dir/results"
for r in $(seq 1 "$rounds"); do
    for side in base this; do
        tree=$([ $side = base ] && echo "$dir/base" || echo "$top")
        read -r runs core wall ng < <(run "$tree" "$side-$r")
        share=$(awk -v a="$ng" -v b="$core" 'BEGIN {printf "%.2f", a / b}')
        printf "%-6s %5s %8s %10s %8s %9s\n" $side "$r" "$runs" "$core" "$wall" "$share"
        echo "$side $runs $core $wall $share" >> "$dir/results"
    done
done
# Medians per tree, and the ratios base / this.
awk '
function med(a, n,   i, j, t) {
    for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (a[j] < a[i]) {t = a[i]; a[i] = a[j]; a[j] = t}
    return n % 2 ? a[(n + 1) / 2] : (a[n / 2] + a[n / 2 + 1]) / 2
}
{ n[$1]++; R[$1, n[$1]] = $2; C[$1, n[$1]] = $3; W[$1, n[$1]] = $4; S[$1, n[$1]] = $5 }
END {
    for (side in n) {
        for (i = 1; i <= n[side]; i++) {r[i] = R[side, i]; c[i] = C[side, i]; w[i] = W[side, i]; s[i] = S[side, i]}
        mr[side] = med(r, n[side]); mc[side] = med(c, n[side]); mw[side] = med(w, n[side]); ms[side] = med(s, n[side])
    }
    printf "median base: %d ngspice runs, %.1f core-s, %.1f s wall, %.2f of core time in ngspice\n", mr["base"], mc["base"], mw["base"], ms["base"]
    printf "median this: %d ngspice runs, %.1f core-s, %.1f s wall, %.2f of core time in ngspice\n", mr["this"], mc["this"], mw["this"], ms["this"]
    printf "ratio base/this: ngspice runs %.2f, core-seconds %.2f, wall %.2f\n", mr["base"] / mr["this"], mc["base"] / mc["this"], mw["base"] / mw["this"]
}' "$dir/results"
