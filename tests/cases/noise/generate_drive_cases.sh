#!/bin/sh
# Writes tests/cases/noise/drive_working/run.log and drive_held/run.log: the noise deck's log at tt,
# 1.2 V, 27 C, of the project as it stands and of a copy with drive_held.patch applied. Run from the
# project's root after `make netlists`; it takes about two minutes.
set -eu
root=$(pwd)
cases=$root/tests/cases/noise
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

mkdir "$work/held"
git ls-files -z | xargs -0 cp --parents -t "$work/held"
cp -r build "$work/held/build"
(cd "$work/held" && patch -p1 --quiet < "$cases/drive_held.patch")

signoff sim signoff/shutterhold.toml noise --corner tt --out "$work/working_run" > "$work/working.out" 2>&1 &
(cd "$work/held" && signoff sim signoff/shutterhold.toml noise --corner tt --out "$work/held_run" > "$work/held.out" 2>&1) &
wait

for case in working held; do
    log=$work/${case}_run/spec/noise/tt/run.log
    test -s "$log" || { echo "no run.log for $case:" >&2; cat "$work/$case.out" >&2; exit 1; }
    { echo "written by tests/cases/noise/generate_drive_cases.sh: the noise deck's log at tt, 27 C ($case drive); do not edit"
      cat "$log"; } > "$cases/drive_$case/run.log"
done
