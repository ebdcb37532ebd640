# Stand-in for ngspice in the characteriser tests, run through sh by a launcher that the test writes
#
# `-v` prints a version text. `-b deck.sp` reads the deck's point lists (`compose NAME values ... 0`)
# and point count (`while i < N`) and prints, for every point, `cibank_point k`, each measure the
# deck names in ngspice's `name = value` form and at the end `cibank_done`. The values are fixed
# functions of the point's input ramp r (s) and load c (F), and the tests hold the same functions:
#
#   cell_rise        20e-12 + 0.3 r + 400 c + 1.1e8 r r    r from ramp_rises
#   cell_fall        25e-12 + 0.25 r + 350 c               r from ramp_falls
#   rise_transition  15e-12 + 360 c + 0.05 r               r from ramp_rises
#   fall_transition  12e-12 + 380 c + 0.08 r               r from ramp_falls
#   charge_rise      -2.4e-15
#   charge_fall      2.52e-15
#
# and for a three-state disable deck, with r from ramps (held levels in V):
#
#   held_low         3e-4
#   held_high        1.1997
#   pull_low         2100 c
#   pull_high        2300 c
#   moved_low        2100 c + (30e-12 + 0.2 r + 40 c)
#   moved_high       2300 c + (60e-12 + 0.1 r + 90 c)
#   transition_low   2e-12 + 27000 c
#   transition_high  3e-12 + 28000 c
#
# With CIBANK_STAND_IN_KNEE="MEASURE B A K" (seconds, farads) the named measure gains a knee in
# the load: B (c - A) / (K - A) for A < c < K, B from K on and 0 up to A, so that a linear
# interpolation across the knee misses by a known amount. Several knees are separated by ";".
#
# A measure without a function, a missing list or a short one prints an Error line and exits 1.

case "$1" in
-v)
    echo "ngspice stand-in of the cibank unit tests, measures from fixed functions of ramp and load"
    exit 0
    ;;
-b)
    ;;
*)
    echo "Error: the ngspice stand-in takes -v or -b deck.sp, not '$*'"
    exit 1
    ;;
esac

if [ $# -ne 2 ] || [ ! -r "$2" ]; then
    echo "Error: the ngspice stand-in cannot read the deck '$2'"
    exit 1
fi

exec awk '
function fail(text) {
    print "Error: " text
    failed = 1
    exit 1
}

function item(list_name, k) {
    if (!(list_name in size))
        fail("the deck has no list " list_name)
    if (k >= size[list_name])
        fail("list " list_name " has " size[list_name] " values, point " k " needs more")
    return values[list_name, k]
}

function knee(name, k,    knees, n, j, part, c, sum) {
    if (ENVIRON["CIBANK_STAND_IN_KNEE"] == "")
        return 0
    n = split(ENVIRON["CIBANK_STAND_IN_KNEE"], knees, ";")
    sum = 0
    for (j = 1; j <= n; j++) {
        if (split(knees[j], part, " ") != 4 || !(part[4] + 0 > part[3] + 0))
            fail("CIBANK_STAND_IN_KNEE is not MEASURE B A K with A < K: " knees[j])
        if (part[1] != name)
            continue
        c = item("loads", k)
        if (c >= part[4] + 0)
            sum += part[2] + 0
        else if (c > part[3] + 0)
            sum += (part[2] + 0) * (c - part[3]) / (part[4] - part[3])
    }
    return sum
}

function measure(name, k) {
    return base_measure(name, k) + knee(name, k)
}

function base_measure(name, k,    r, c) {
    if (name == "cell_rise") {
        r = item("ramp_rises", k); c = item("loads", k)
        return 20e-12 + 0.3 * r + 400 * c + 1.1e8 * r * r
    }
    if (name == "cell_fall") {
        r = item("ramp_falls", k); c = item("loads", k)
        return 25e-12 + 0.25 * r + 350 * c
    }
    if (name == "rise_transition") {
        r = item("ramp_rises", k); c = item("loads", k)
        return 15e-12 + 360 * c + 0.05 * r
    }
    if (name == "fall_transition") {
        r = item("ramp_falls", k); c = item("loads", k)
        return 12e-12 + 380 * c + 0.08 * r
    }
    if (name == "held_low")
        return 3e-4
    if (name == "held_high")
        return 1.1997
    if (name == "pull_low")
        return 2100 * item("loads", k)
    if (name == "pull_high")
        return 2300 * item("loads", k)
    if (name == "moved_low") {
        r = item("ramps", k); c = item("loads", k)
        return 2100 * c + (30e-12 + 0.2 * r + 40 * c)
    }
    if (name == "moved_high") {
        r = item("ramps", k); c = item("loads", k)
        return 2300 * c + (60e-12 + 0.1 * r + 90 * c)
    }
    if (name == "transition_low")
        return 2e-12 + 27000 * item("loads", k)
    if (name == "transition_high")
        return 3e-12 + 28000 * item("loads", k)
    if (name == "charge_rise")
        return -2.4e-15
    if (name == "charge_fall")
        return 2.52e-15
    fail("the ngspice stand-in has no function for measure " name)
}

$1 == "compose" && $3 == "values" {
    if ($NF != "0")
        fail("list " $2 " does not end in its spare 0")
    n = 0
    for (f = 4; f < NF; f++)
        values[$2, n++] = $f + 0
    size[$2] = n
}

$1 == "while" && $2 == "i" && $3 == "<" && NF == 4 {
    count = $4 + 0
}

$1 == "meas" && $2 == "tran" {
    names[measures++] = $3
}

END {
    if (failed)
        exit 1
    if (count < 1)
        fail("the deck has no point count")
    if (measures < 1)
        fail("the deck has no measure")
    for (k = 0; k < count; k++) {
        print "cibank_point " k
        # 17 significant digits, so that a value reads back to the same double
        for (m = 0; m < measures; m++)
            printf "%-20s=  %.16e\n", names[m], measure(names[m], k)
    }
    print "cibank_done"
}
' "$2"
