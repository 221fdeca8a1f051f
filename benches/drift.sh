#!/bin/bash
set -euo pipefail

root=$PWD
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
folder=$SIGNOFF_DIR
rm -f "$folder"/offset_*.sp "$folder"/offset_*.log "$folder"/start.ic "$folder"/nodeset.spice

# the code path is seeded with the levels of each code, because the operating
# point did not converge when the level shifters started from those of code 32
code_nodes() {
    logic=(0 "$SIGNOFF_VDDL")
    high=(0 "$SIGNOFF_VDD")
    for bit in 0 1 2 3 4 5; do
        on=$(( $1 >> bit & 1 ))
        echo ".nodeset v(code$bit)=${logic[on]} v(xcode.l$bit)=${logic[on]} v(xcode.xb$bit.net1)=${logic[1-on]}"
        echo ".nodeset v(xdut.xlc$bit.ab)=${logic[1-on]} v(xdut.xlc$bit.nb)=${high[1-on]} v(xdut.xlc$bit.n)=${high[on]}"
        echo ".nodeset v(xdut.c${bit}_h)=${high[on]} v(xdut.c${bit}b_h)=${high[1-on]}"
    done
}

# one deck per code, with an operating point at each temperature given
run_code() {
    code=$1
    shift
    name=offset_$code
    for temperature in "$@"; do
        name=${name}_$temperature
    done
    {
        cat <<DECK
lonvet follower offset at VDD/2, code $code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $cells
.include $root/benches/lib/environment.spice
.include $root/ip/lonvet_analog.spice
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vl vddl 0 {vddl}
vagnd agnd 0 0
xsub agnd sub bench_substrate

vsig in 0 dc {vdd/2}
xdut vdd 0 sub vddl in out out en code0 code1 code2 code3 code4 code5
+ sel_cal fb_open div_en strobe dec vok lonvet_analog
xload out 0 bench_load

ven en 0 {vddl}
xcode vddl 0 code0 code1 code2 code3 code4 code5 bench_code value=$code
vsel sel_cal 0 0
vfb fb_open 0 0
vdiv div_en 0 0
vstb strobe 0 0
DECK

        # the direct operating point does not converge at reltol 1e-4 from scratch, so the
        # first one comes from a transient with the supplies ramped (5 ns steps failed there
        # at three of five seeds). Its node voltages seed the operating point of every later
        # deck.
        if [ -f "$folder/nodeset.spice" ]; then
            echo ".include $folder/nodeset.spice"
            code_nodes "$code"
            echo ".control"
        else
            echo ".control"
            echo "optran 1 0 0 2n 8u 3u"
        fi
        echo "set num_threads=1"
        echo "echo \"code = $code\""
        for temperature in "$@"; do
            cat <<DECK
option temp=$temperature
op
let offset = v(out) - v(in)
print offset
DECK
        done
        if [ ! -f "$folder/nodeset.spice" ]; then
            echo "wrnodev $folder/start.ic"
        fi
        cat <<DECK
shell sh $root/benches/lib/cpu_time.sh
.endc
.end
DECK
    } > "$folder/$name.sp"
    if ! (cd "$folder" && stdbuf -oL ngspice -b $name.sp > $name.log 2>&1); then
        echo "drift: ngspice failed at code $code, see $folder/$name.log" >&2
        exit 1
    fi
}

# mid-scale at 27 C from the ramp, then at 0 and 85 C from its node voltages
# (wrnodev writes them as .ic lines)
run_code 32 27
python3 -m measure.drift check "$folder/offset_32_27.log"
grep -v -E '^\.ic v\((code[0-5]|xcode\.|xdut\.xlc[0-5]\.|xdut\.c[0-5]b?_h)' "$folder/start.ic" \
    | sed 's/^\.ic /.nodeset /' > "$folder/nodeset.spice"
run_code 32 0 85

# search at 27 C
while true; do
    code=$(python3 -m measure.drift next "$folder"/offset_*.log)
    [ -n "$code" ] || break
    run_code "$code" 27
done

best=$(python3 -m measure.drift best "$folder"/offset_*.log)
if [ "$best" != 32 ]; then
    run_code "$best" 0 85
fi

python3 -m measure.drift figures "$folder"/offset_*.log
