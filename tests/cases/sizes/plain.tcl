# pair sizes by device

set iref_ua 10.0

array set sizes {
    MN {W 0.42 L 0.15}
    XMP {W 0.84 L 0.15 nf 1}
}
