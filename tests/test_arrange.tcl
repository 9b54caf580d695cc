# common-centroid arrangement

foreach {a b rows} {1 1 1  1 4 1  3 5 1  6 10 1  3 5 2  1 4 2} {
    t::check "arrange: $a:$b in $rows row(s) balances" [list apply {{a b rows} {
        set pattern [naptile::balance $a $b $rows]
        t::balanced $pattern
        set na [naptile::count $pattern A]
        set nb [naptile::count $pattern B]
        t::expect {$na * $b == $nb * $a} "pattern $pattern is $na:$nb, not $a:$b"
    }} $a $b $rows]
}

t::check "arrange: 6:10 in one row keeps exactly 6 and 10 units" {
    set pattern [naptile::arrange 6 10 1]
    t::balanced $pattern
    t::expect {[naptile::count $pattern A] == 6 && [string length [lindex $pattern 0]] == 16} \
        "pattern $pattern"
}

t::check "arrange: 1:1 needs two units a side" {
    t::expect {[naptile::balance 1 1 1] eq "ABBA"} "got [naptile::balance 1 1 1]"
}

t::check "arrange: 1:4 puts the input unit in the middle" {
    t::expect {[naptile::balance 1 4 1] eq "BBABB"} "got [naptile::balance 1 4 1]"
}

t::check "arrange: 3:5 in one row of 8 is refused" {
    t::refuses {naptile::arrange 3 5 1} "*3:5 cannot be balanced in 1 row(s) of 8 units*"
}

t::check "arrange: 1:1 in one row of 2 is refused" {
    t::refuses {naptile::arrange 1 1 1} "*1:1 cannot be balanced*"
}

t::check "arrange: 3:5 in 2 rows of 4 is refused" {
    t::refuses {naptile::arrange 3 5 2} "*3:5 cannot be balanced in 2 row(s) of 4 units*"
}

t::check "arrange: units that do not fill the rows are refused" {
    t::refuses {naptile::arrange 2 3 2} "*do not fill 2 equal rows*"
}

t::check "arrange: zero units are refused" {
    t::refuses {naptile::arrange 0 4 1} "*at least 1*"
}

t::check "balance: 3:5 within 8 units is refused" {
    t::refuses {naptile::balance 3 5 1 8} "*3:5 cannot be balanced in 1 row(s) within 8 units*"
}

# the default limit is 64 units, which the 1:60 bias mirror of the integrator amplifier needs
t::check "balance: 1:62 in one row balances within the default 64 units" {
    set pattern [naptile::balance 1 62 1]
    t::expect {[string length $pattern] == 63} "[string length $pattern] units"
    t::balanced $pattern
}

t::check "balance: 1:64 in one row, 65 units, is refused by the default limit" {
    t::refuses {naptile::balance 1 64 1} "*1:64 cannot be balanced in 1 row(s) within 64 units*"
}

# hand values: BBABB has A at slot 2, B at (0 + 1 + 3 + 4) / 4 = 2
t::check "centroid: BBABB by hand" {
    t::expect {[naptile::centroid BBABB A] eq {2.0 0.0} && [naptile::centroid BBABB B] eq {2.0 0.0}} \
        "A [naptile::centroid BBABB A] B [naptile::centroid BBABB B]"
}

# AB has A at 0 and B at 1, so an unbalanced pair is told apart in both orders
t::check "centroid: unbalanced AB and BA differ by one slot with opposite sign" {
    lassign [naptile::centroid AB A] a1
    lassign [naptile::centroid AB B] b1
    lassign [naptile::centroid BA A] a2
    lassign [naptile::centroid BA B] b2
    t::expect {$b1 - $a1 == 1.0 && $b2 - $a2 == -1.0} "AB $a1 $b1, BA $a2 $b2"
}

t::check "centroid: a missing letter is an error" {
    t::refuses {naptile::centroid BBBB A} "*no unit A*"
}
