# Template arithmetic, grid snapping and via landings

test template-1 {a template value is read} -body {
    ulrec::template::get height
} -result 3.78

test template-2 {a missing template value fails} -body {
    ulrec::template::get rail_thickness
} -returnCodes error -result {template: no value for 'rail_thickness'}

test snap-1 {values snap to the 5 nm grid} -body {
    list [ulrec::geometry::snap 0.1234] [ulrec::geometry::snap 0.1226] [ulrec::geometry::snap -0.0024]
} -result {0.125 0.125 0.000}

test snap-2 {a value off the grid by less than 1e-6 is on it} -body {
    list [ulrec::geometry::on_grid 0.4800000001] [ulrec::geometry::on_grid 0.481]
} -result {1 0}

test snap-3 {a garbled value fails} -body {
    ulrec::geometry::snap 0.1x
} -returnCodes error -result {snap: '0.1x' is not a number}

test width-1 {cell width is a whole number of sites} -body {
    list [ulrec::geometry::cell_width 1] [ulrec::geometry::cell_width 7]
} -result {0.480 3.360}

test width-2 {zero sites is refused} -body {
    ulrec::geometry::cell_width 0
} -returnCodes error -result {cell_width: '0' is not a whole number of sites}

test width-3 {a fractional site count is refused} -body {
    ulrec::geometry::cell_width 6.5
} -returnCodes error -result {cell_width: '6.5' is not a whole number of sites}

test sites-1 {a width on the site grid gives its sites} -body {
    ulrec::geometry::sites_of 3.36
} -result 7

test sites-2 {a width one grid step past a site multiple is refused} -body {
    ulrec::geometry::sites_of 3.365
} -returnCodes error -result {sites_of: width 3.365 is not a multiple of the site width}

test track-1 {signal tracks and the PWR track lie on the Metal1 pitch} -body {
    lmap track {2 3 4 5 6 7} { ulrec::geometry::track_y $track }
} -result {0.840 1.260 1.680 2.100 2.520 2.940}

test track-2 {track 1 beside the VSS rail holds no wiring} -body {
    ulrec::geometry::track_y 1
} -returnCodes error -result {track_y: track 1 holds no wiring}

test track-3 {track 8 beside the VDD rail holds no wiring} -body {
    ulrec::geometry::track_y 8
} -returnCodes error -result {track_y: track 8 holds no wiring}

test track-4 {a garbled track fails} -body {
    ulrec::geometry::track_y two
} -returnCodes error -result {track_y: 'two' is not a track number}

test columns-1 {Metal2 columns inside a cell, not on its edges} -body {
    ulrec::geometry::m2_columns 2.88
} -result {0.480 0.960 1.440 1.920 2.400}

test landing-1 {a 0.21 um high wire on track 2 takes a via on a column} -body {
    ulrec::geometry::landing {0.80 0.735 1.20 0.945} 3.36
} -result {0.960 0.840}

test landing-2 {a wire 5 nm too thin takes no via} -body {
    ulrec::geometry::landing {0.80 0.735 1.20 0.940} 3.36
} -result {}

test landing-3 {a pad that stops 5 nm short of the via's enclosure takes none} -body {
    ulrec::geometry::landing {0.820 0.735 1.105 0.945} 3.36
} -result {}

test landing-4 {a pad upright takes the via turned} -body {
    ulrec::geometry::landing {0.855 2.36 1.065 2.68} 3.36
} -result {0.960 2.520}

test landing-6 {a wire between pin tracks takes no via} -body {
    ulrec::geometry::landing {0.80 0.895 1.20 1.105} 3.36
} -result {}

test landing-5 {a garbled rectangle fails} -body {
    ulrec::geometry::landing {0.8 0.7 1.2 high} 3.36
} -returnCodes error -result {landing: 'high' is not a number}

test overlap-1 {touching rectangles do not overlap, in either order} -body {
    list [ulrec::geometry::overlaps {0 0 1 1} {1 0 2 1}] [ulrec::geometry::overlaps {1 0 2 1} {0 0 1 1}] \
        [ulrec::geometry::overlaps {0 0 1 1} {0.5 0.5 2 2}] [ulrec::geometry::overlaps {0.5 0.5 2 2} {0 0 1 1}]
} -result {0 0 1 1}

test nearest-1 {the nearer column wins, on either side} -body {
    list [ulrec::geometry::nearest_column 1.19 3.36] [ulrec::geometry::nearest_column 1.21 3.36] \
        [ulrec::geometry::nearest_column 0.30 3.36] [ulrec::geometry::nearest_column 3.20 3.36]
} -result {0.960 1.440 0.480 2.880}

test nearest-2 {halfway between two columns the left one is taken} -body {
    ulrec::geometry::nearest_column 1.20 3.36
} -result 0.960

test nearest-3 {a one-site cell has no inner column} -body {
    ulrec::geometry::nearest_column 0.2 0.48
} -returnCodes error -result {nearest_column: a cell 0.48 wide has no Metal2 column}
