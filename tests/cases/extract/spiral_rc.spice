* spiral_test cut copy in the form kpex 2.5D RC writes, lead ends labelled
.SUBCKT spiral_test la lead_xl1_la lb lead_xl1_lb sub
Cext_1 la|lead_xl1_la lb|lead_xl1_lb 0.0829779f
Cext_2 la|lead_xl1_la.$1.TopMetal1 lb|lead_xl1_lb.$1.TopMetal1 0.149255f
Cext_3 la|lead_xl1_la.$6.TopMetal2 lb|lead_xl1_lb.$4.TopMetal2 0.142326f
Cext_4 lead_xl1_la lead_xl1_lb 0.0996789f
Cext_5 sub la|lead_xl1_la 0.380656f
Cext_6 sub la|lead_xl1_la.$1.TopMetal1 0.34304f
Cext_7 sub la|lead_xl1_la.$4.TopMetal2 0.260766f
Cext_8 sub la|lead_xl1_la.$6.TopMetal2 0.148925f
Cext_9 sub lb|lead_xl1_lb 0.38064f
Cext_10 sub lb|lead_xl1_lb.$1.TopMetal1 0.343012f
Cext_11 sub lb|lead_xl1_lb.$4.TopMetal2 0.148925f
Cext_12 sub lb|lead_xl1_lb.$6.TopMetal2 0.260732f
Cext_13 sub lead_xl1_la 0.425033f
Cext_14 sub lead_xl1_lb 0.425014f
Rext_1 la la|lead_xl1_la.$4.TopMetal2 0.002156
Rext_2 la la|lead_xl1_la.$6.TopMetal2 0.002156
Rext_3 la|lead_xl1_la la|lead_xl1_la.$1.TopMetal1 0.007056
Rext_4 la|lead_xl1_la la|lead_xl1_la.$4.TopMetal2 1.1
Rext_5 la|lead_xl1_la la|lead_xl1_la.$6.TopMetal2 1.1
Rext_6 la|lead_xl1_la.$1.TopMetal1 la|lead_xl1_la.$4.TopMetal2 1.1
Rext_7 la|lead_xl1_la.$1.TopMetal1 la|lead_xl1_la.$6.TopMetal2 1.1
Rext_8 la|lead_xl1_la.$1.TopMetal1 lead_xl1_la 0.023112
Rext_9 lb lb|lead_xl1_lb.$4.TopMetal2 0.002156
Rext_10 lb lb|lead_xl1_lb.$6.TopMetal2 0.002156
Rext_11 lb|lead_xl1_lb lb|lead_xl1_lb.$1.TopMetal1 0.007056
Rext_12 lb|lead_xl1_lb lb|lead_xl1_lb.$4.TopMetal2 1.1
Rext_13 lb|lead_xl1_lb lb|lead_xl1_lb.$6.TopMetal2 1.1
Rext_14 lb|lead_xl1_lb.$1.TopMetal1 lb|lead_xl1_lb.$4.TopMetal2 1.1
Rext_15 lb|lead_xl1_lb.$1.TopMetal1 lb|lead_xl1_lb.$6.TopMetal2 1.1
Rext_16 lb|lead_xl1_lb.$1.TopMetal1 lead_xl1_lb 0.023112
.ENDS spiral_test
