odd_mos_p_1        {drogue::mos -type p -w 48.16 -l 3.705 -nf 14 -dummies 2 -ringwidth 0.495}
odd_mos_p_2        {drogue::mos -type p -w 9.485 -l 3.525 -nf 1 -dummies 2 -ringwidth 0.45}
odd_mos_p_3        {drogue::mos -type p -w 25.1 -l 3.605 -nf 4 -dummies 1 -ringwidth 1.985}
odd_mos_p_4        {drogue::mos -type p -w 98.16 -l 1.705 -nf 16 -dummies 3 -ringwidth 1.22}
odd_tgate          {drogue::tgate -wn 85.8 -wp 72.15 -l 3.055 -nf 15 -dummies 1 -ringwidth 0.395}
odd_mirror_inter_n {drogue::mirror -style inter -type n -w 5.34 -l 0.845 -nf 6 -ratio 4 -dummies 2 -ringwidth 0.465}
odd_mirror_inter_p {drogue::mirror -style inter -type p -w 11.88 -l 0.995 -nf 6 -ratio 4 -dummies 2 -ringwidth 1.245}
odd_diffpair_n_1   {drogue::diffpair -type n -w 36.44 -l 2.765 -nf 4 -dummies 3 -ringwidth 0.245}
odd_diffpair_n_2   {drogue::diffpair -type n -w 13.56 -l 0.865 -nf 2 -dummies 2 -ringwidth 0.34}
odd_diffpair_p     {drogue::diffpair -type p -w 8.04 -l 3.265 -nf 2 -dummies 3 -ringwidth 1.96}
