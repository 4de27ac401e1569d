#!/bin/sh
# cal bench at slow with the reset doubled, against the product

out=build/doubled_reset
copy=$out/tree
rm -rf $out
mkdir -p $copy

# copy of the working tree, uncommitted changes included
snapshot=$(git stash create)
git archive ${snapshot:-HEAD} | tar -x -C $copy
git rev-parse --short HEAD > $out/commit
git status --porcelain -- circuits benches rtl gertune > $out/changes

(cd $copy && patch -p1 < ../../../runs/doubled_reset.patch) > $out/patch.log 2>&1 || { cat $out/patch.log; exit 1; }
make -C $copy all layout > $out/build.log 2>&1 || { tail -n 20 $out/build.log; exit 1; }

# both runs at once, one core each
(cd $copy && signoff sim signoff/gertune.toml cal --corner slow --samples 0 -j 1) > $out/doubled.log 2>&1 &
doubled=$!
signoff sim signoff/gertune.toml cal --corner slow --samples 0 -j 1 --out $out/normal > $out/normal.log 2>&1
normal_status=$?
wait $doubled
doubled_status=$?

figure() {
    sed -n "s/^cal slow: .*\<$1=\([^,]*\).*/\1/p" $out/$2.log
}

status=0
{
    echo "| Reset | Exit status | cal_code | fc_trim_khz | cal_time_us |"
    echo "|---|---|---|---|---|"
    echo "| 3 cycles | $normal_status | $(figure cal_code normal) | $(figure fc_trim_khz normal) | $(figure cal_time_us normal) |"
    echo "| 6 cycles | $doubled_status | $(figure cal_code doubled) | $(figure fc_trim_khz doubled) | $(figure cal_time_us doubled) |"
} > $out/table.md
cat $out/table.md

normal_code=$(figure cal_code normal)
doubled_code=$(figure cal_code doubled)
if [ -z "$normal_code" ] || [ -z "$doubled_code" ]; then
    echo "a run printed no cal_code, see $out/normal.log and $out/doubled.log"
    status=1
elif [ "$normal_code" != "$doubled_code" ]; then
    echo "the codes differ: $normal_code with the normal reset, $doubled_code with the doubled one"
    status=1
fi
exit $status
