# image case sizes

set iref_ua 1.0
array set sizes {
    XTGN {W 0.84 L 0.15 nf 1}
    XTGP {W 1.68 L 0.15 nf 1}
    XCKNN {W 0.84 L 0.15 nf 1}
    XCKNP {W 1.68 L 0.15 nf 1}
    XWIDE {W 1 L 0.15 nf 1}
    XLOADN {W 0.84 L 0.15 nf 1}
}
