#!/usr/bin/env bash
# oltable's known-answer tests (make -C tools test)
# Usage: bash tools/test_oltable.sh OLTABLE CASES_DIR
# CASES_DIR holds synthetic tables (tests/cases/tables, written by its
# make_cases.py) and cases.txt, one case a line:
#   ok   | ARGS | name=value ...   exit 0, and each name printed within 1e-5
#                                   (relative; 1e-15 absolute near zero)
#   fail | ARGS | text             exit non-zero, nothing on stdout, the
#                                   text in the message on stderr
# Prints each failure, then 'N passed, N failed'; exits non-zero on a failure.
set -u
bin=$1
cases=$2
[ -x "$bin" ] || { echo "no oltable at $bin"; exit 1; }
[ -f "$cases/cases.txt" ] || { echo "no cases.txt in $cases"; exit 1; }
pass=0
fail=0
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
while IFS= read -r line; do
    case "$line" in ''|'#'*) continue ;; esac
    kind=$(echo "${line%%|*}" | tr -d ' ')
    rest=${line#*|}
    args=${rest%%|*}
    want=${rest#*|}
    want=${want# }
    # shellcheck disable=SC2086
    "$bin" $args --tables "$cases" >"$tmp/out" 2>"$tmp/err"
    rc=$?
    why=""
    if [ "$kind" = ok ]; then
        [ $rc -eq 0 ] || why="exit $rc: $(cat "$tmp/err")"
        for pair in $want; do
            [ -n "$why" ] && break
            name=${pair%%=*}
            value=${pair#*=}
            got=$(awk -v n="$name" '$1 == n && $2 == "=" { print $3 }' "$tmp/out")
            if [ -z "$got" ]; then
                why="$name not printed"
            elif ! awk -v a="$got" -v b="$value" 'BEGIN { d = a - b; if (d < 0) d = -d; m = b < 0 ? -b : b; exit !(d <= 1e-5 * m || d <= 1e-15) }'; then
                why="$name = $got, expected $value"
            fi
        done
    elif [ "$kind" = fail ]; then
        if [ $rc -eq 0 ]; then
            why="exit 0, expected a failure"
        elif [ -s "$tmp/out" ]; then
            why="printed on stdout: $(head -c 200 "$tmp/out")"
        elif ! grep -qF -- "$want" "$tmp/err"; then
            why="message '$(cat "$tmp/err")' lacks '$want'"
        fi
    else
        why="unknown case kind '$kind'"
    fi
    if [ -z "$why" ]; then
        pass=$((pass + 1))
    else
        fail=$((fail + 1))
        echo "FAIL: oltable$args: $why"
    fi
done <"$cases/cases.txt"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ] && [ $pass -gt 0 ]
