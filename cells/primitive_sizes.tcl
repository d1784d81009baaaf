# Three sizes of every primitive. Pair entries carry the rated tail
# current that the offset testbench uses, the rest goes to the proc.

set primitive_sizes {
    guard_ring {
        ring_p_small  {box {0 0 4 4}   tap p net VSS width 0.5 pitch 0.5}
        ring_p_medium {box {0 0 20 10} tap p net VSS width 0.5 pitch 0.5}
        ring_p_large  {box {0 0 60 24} tap p net VSS width 1.0 pitch 0.68}
        ring_n_small  {box {0 0 4 4}   tap n net VDD width 0.5 pitch 0.5}
        ring_n_medium {box {0 0 20 10} tap n net VDD width 0.5 pitch 0.5}
        ring_n_large  {box {0 0 60 24} tap n net VDD width 1.0 pitch 0.68}
    }
    differential_pair {
        pair_n_w8   {type n w 2  l 1 fingers 4  pattern AABBBBAA tail_current 40e-6}
        pair_n_w40  {type n w 5  l 1 fingers 8  pattern AABBBBAA tail_current 100e-6}
        pair_n_w200 {type n w 10 l 1 fingers 20 pattern AABBBBAA tail_current 340e-6}
        pair_p_w8   {type p w 4  l 1 fingers 2  pattern ABBA     tail_current 40e-6}
        pair_p_w40  {type p w 5  l 1 fingers 8  pattern AABBBBAA tail_current 100e-6}
        pair_p_w200 {type p w 10 l 1 fingers 20 pattern AABBBBAA tail_current 340e-6}
    }
}
