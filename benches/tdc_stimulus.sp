vref_s ref_s 0 pwl(0.0000n 0 7.9700n 0 8.0300n 1.8 13.9700n 1.8 14.0300n 0 17.9700n 0 18.0300n 1.8 23.9700n 1.8 24.0300n 0 27.9700n 0 28.0300n 1.8 33.9700n 1.8 34.0300n 0 37.9700n 0 38.0300n 1.8 43.9700n 1.8 44.0300n 0 47.9700n 0 48.0300n 1.8 52.9700n 1.8 53.0300n 0 56.9700n 0 57.0300n 1.8 61.9700n 1.8 62.0300n 0 65.9700n 0 66.0300n 1.8 70.9700n 1.8 71.0300n 0 74.9700n 0 75.0300n 1.8 79.9700n 1.8 80.0300n 0 83.9700n 0 84.0300n 1.8 91.9700n 1.8 92.0300n 0 95.9700n 0 96.0300n 1.8 103.9700n 1.8 104.0300n 0 107.9700n 0 108.0300n 1.8 115.9700n 1.8 116.0300n 0 119.9700n 0 120.0300n 1.8 127.9700n 1.8 128.0300n 0 131.9700n 0 132.0300n 1.8 136.4700n 1.8 136.5300n 0 140.7700n 0 140.8300n 1.8 144.9700n 1.8 145.0300n 0 148.9700n 0 149.0300n 1.8 153.4700n 1.8 153.5300n 0 157.7700n 0 157.8300n 1.8 161.9700n 1.8 162.0300n 0 165.9700n 0 166.0300n 1.8 170.9700n 1.8 171.0300n 0 175.7700n 0 175.8300n 1.8 179.9700n 1.8 180.0300n 0 183.9700n 0 184.0300n 1.8 188.9700n 1.8 189.0300n 0 193.7700n 0 193.8300n 1.8 197.9700n 1.8 198.0300n 0 201.9700n 0 202.0300n 1.8 207.4700n 1.8 207.5300n 0 212.7700n 0 212.8300n 1.8 216.9700n 1.8 217.0300n 0 220.9700n 0 221.0300n 1.8 226.4700n 1.8 226.5300n 0 231.7700n 0 231.8300n 1.8 235.9700n 1.8 236.0300n 0 239.9700n 0 240.0300n 1.8 244.2200n 1.8 244.2800n 0 248.4200n 0 248.4800n 1.8 252.4700n 1.8 252.5300n 0 256.4700n 0 256.5300n 1.8 260.7200n 1.8 260.7800n 0 264.9200n 0 264.9800n 1.8 268.9700n 1.8 269.0300n 0 272.9700n 0 273.0300n 1.8 277.4700n 1.8 277.5300n 0 281.9700n 0 282.0300n 1.8 285.9700n 1.8 286.0300n 0 289.9700n 0 290.0300n 1.8 294.4700n 1.8 294.5300n 0 298.9700n 0 299.0300n 1.8 302.9700n 1.8 303.0300n 0 306.9700n 0 307.0300n 1.8 311.9700n 1.8 312.0300n 0 316.9700n 0 317.0300n 1.8 320.9700n 1.8 321.0300n 0 324.9700n 0 325.0300n 1.8 329.9700n 1.8 330.0300n 0 334.9700n 0 335.0300n 1.8 338.9700n 1.8 339.0300n 0 342.9700n 0 343.0300n 1.8 348.9700n 1.8 349.0300n 0 354.9700n 0 355.0300n 1.8 358.9700n 1.8 359.0300n 0 362.9700n 0 363.0300n 1.8 368.9700n 1.8 369.0300n 0 374.9700n 0 375.0300n 1.8 378.9700n 1.8 379.0300n 0 382.9700n 0 383.0300n 1.8 390.9700n 1.8 391.0300n 0 398.9700n 0 399.0300n 1.8 402.9700n 1.8 403.0300n 0 406.9700n 0 407.0300n 1.8 414.9700n 1.8 415.0300n 0 422.9700n 0 423.0300n 1.8 426.9700n 1.8 427.0300n 0 430.9700n 0 431.0300n 1.8 440.9700n 1.8 441.0300n 0 450.9700n 0 451.0300n 1.8 454.9700n 1.8 455.0300n 0 458.9700n 0 459.0300n 1.8 468.9700n 1.8 469.0300n 0 478.9700n 0 479.0300n 1.8 482.9700n 1.8 483.0300n 0 486.9700n 0 487.0300n 1.8 498.9700n 1.8 499.0300n 0 510.9700n 0 511.0300n 1.8 514.9700n 1.8 515.0300n 0 518.9700n 0 519.0300n 1.8 530.9700n 1.8 531.0300n 0 542.9700n 0 543.0300n 1.8 546.9700n 1.8 547.0300n 0 550.9700n 0 551.0300n 1.8 563.9700n 1.8 564.0300n 0 576.9700n 0 577.0300n 1.8 580.9700n 1.8 581.0300n 0 584.9700n 0 585.0300n 1.8 597.9700n 1.8 598.0300n 0 610.9700n 0 611.0300n 1.8 614.9700n 1.8 615.0300n 0 618.9700n 0 619.0300n 1.8 623.2200n 1.8 623.2800n 0 627.2200n 0 627.2800n 1.8 631.4700n 1.8 631.5300n 0 635.4700n 0 635.5300n 1.8 639.7200n 1.8 639.7800n 0 643.7200n 0 643.7800n 1.8 647.9700n 1.8 648.0300n 0 651.9700n 0 652.0300n 1.8 656.2200n 1.8 656.2800n 0 660.2200n 0 660.2800n 1.8 664.4700n 1.8 664.5300n 0 668.4700n 0 668.5300n 1.8 672.7200n 1.8 672.7800n 0 676.7200n 0 676.7800n 1.8 680.9700n 1.8 681.0300n 0 684.9700n 0 685.0300n 1.8 688.9700n 1.8 689.0300n 0 692.9700n 0 693.0300n 1.8 696.9700n 1.8 697.0300n 0 700.9700n 0 701.0300n 1.8 704.9700n 1.8 705.0300n 0 708.9700n 0 709.0300n 1.8 713.2200n 1.8 713.2800n 0 717.2200n 0 717.2800n 1.8 721.4700n 1.8 721.5300n 0 725.4700n 0 725.5300n 1.8 729.7200n 1.8 729.7800n 0 733.7220n 0 733.7820n 1.8 737.9700n 1.8 738.0300n 0 741.9720n 0 742.0320n 1.8 746.2200n 1.8 746.2800n 0 750.2220n 0 750.2820n 1.8 754.4700n 1.8 754.5300n 0 758.4700n 0 758.5300n 1.8 762.7200n 1.8 762.7800n 0 766.7200n 0 766.7800n 1.8 770.9700n 1.8 771.0300n 0 774.9700n 0 775.0300n 1.8 779.2200n 1.8 779.2800n 0 783.2250n 0 783.2850n 1.8 787.4700n 1.8 787.5300n 0 791.4750n 0 791.5350n 1.8 795.7200n 1.8 795.7800n 0 799.7250n 0 799.7850n 1.8 803.9700n 1.8 804.0300n 0 807.9700n 0 808.0300n 1.8 812.2200n 1.8 812.2800n 0 816.2200n 0 816.2800n 1.8 820.4700n 1.8 820.5300n 0 824.4700n 0 824.5300n 1.8 828.7200n 1.8 828.7800n 0 832.7300n 0 832.7900n 1.8 836.9700n 1.8 837.0300n 0 840.9800n 0 841.0400n 1.8 845.2200n 1.8 845.2800n 0 849.2300n 0 849.2900n 1.8 853.4700n 1.8 853.5300n 0 857.4700n 0 857.5300n 1.8 861.7200n 1.8 861.7800n 0 865.7200n 0 865.7800n 1.8 871.7200n 1.8 871.7800n 0 875.7200n 0 875.7800n 1.8 881.7200n 1.8 881.7800n 0 885.7200n 0 885.7800n 1.8 891.4700n 1.8 891.5300n 0 895.4700n 0 895.5300n 1.8 902.2200n 1.8 902.2800n 0 906.2200n 0 906.2800n 1.8 911.9700n 1.8 912.0300n 0 915.9700n 0 916.0300n 1.8 922.4700n 1.8 922.5300n 0 926.4700n 0 926.5300n 1.8 931.9700n 1.8 932.0300n 0 935.9700n 0 936.0300n 1.8 942.2200n 1.8 942.2800n 0 946.2200n 0 946.2800n 1.8 952.4700n 1.8 952.5300n 0 956.4700n 0 956.5300n 1.8 960.7200n 1.8 960.7800n 0 964.7200n 0 964.7800n 1.8 970.7200n 1.8 970.7800n 0)
vckv_s ckv_s 0 pwl(0.0000n 0 132.2700n 0 132.3300n 1.8 133.2700n 1.8 133.3300n 0 140.4700n 0 140.5300n 1.8 141.4700n 1.8 141.5300n 0 149.2700n 0 149.3300n 1.8 150.2700n 1.8 150.3300n 0 157.4700n 0 157.5300n 1.8 158.4700n 1.8 158.5300n 0 166.7700n 0 166.8300n 1.8 167.7700n 1.8 167.8300n 0 174.9700n 0 175.0300n 1.8 175.9700n 1.8 176.0300n 0 184.7700n 0 184.8300n 1.8 185.7700n 1.8 185.8300n 0 192.9700n 0 193.0300n 1.8 193.9700n 1.8 194.0300n 0 203.2700n 0 203.3300n 1.8 204.2700n 1.8 204.3300n 0 211.4700n 0 211.5300n 1.8 212.4700n 1.8 212.5300n 0 222.2700n 0 222.3300n 1.8 223.2700n 1.8 223.3300n 0 230.4700n 0 230.5300n 1.8 231.4700n 1.8 231.5300n 0 240.1700n 0 240.2300n 1.8 241.1700n 1.8 241.2300n 0 248.2200n 0 248.2800n 1.8 249.2200n 1.8 249.2800n 0 256.6700n 0 256.7300n 1.8 257.6700n 1.8 257.7300n 0 264.7200n 0 264.7800n 1.8 265.7200n 1.8 265.7800n 0 273.4700n 0 273.5300n 1.8 274.4700n 1.8 274.5300n 0 281.4700n 0 281.5300n 1.8 282.4700n 1.8 282.5300n 0 290.4700n 0 290.5300n 1.8 291.4700n 1.8 291.5300n 0 298.4700n 0 298.5300n 1.8 299.4700n 1.8 299.5300n 0 307.9700n 0 308.0300n 1.8 308.9700n 1.8 309.0300n 0 315.9700n 0 316.0300n 1.8 316.9700n 1.8 317.0300n 0 325.9700n 0 326.0300n 1.8 326.9700n 1.8 327.0300n 0 333.9700n 0 334.0300n 1.8 334.9700n 1.8 335.0300n 0 344.9700n 0 345.0300n 1.8 345.9700n 1.8 346.0300n 0 352.9700n 0 353.0300n 1.8 353.9700n 1.8 354.0300n 0 364.9700n 0 365.0300n 1.8 365.9700n 1.8 366.0300n 0 372.9700n 0 373.0300n 1.8 373.9700n 1.8 374.0300n 0 386.9700n 0 387.0300n 1.8 387.9700n 1.8 388.0300n 0 394.9700n 0 395.0300n 1.8 395.9700n 1.8 396.0300n 0 410.9700n 0 411.0300n 1.8 411.9700n 1.8 412.0300n 0 418.9700n 0 419.0300n 1.8 419.9700n 1.8 420.0300n 0 436.9700n 0 437.0300n 1.8 437.9700n 1.8 438.0300n 0 444.9700n 0 445.0300n 1.8 445.9700n 1.8 446.0300n 0 464.9700n 0 465.0300n 1.8 465.9700n 1.8 466.0300n 0 472.9700n 0 473.0300n 1.8 473.9700n 1.8 474.0300n 0 494.9700n 0 495.0300n 1.8 495.9700n 1.8 496.0300n 0 502.9700n 0 503.0300n 1.8 503.9700n 1.8 504.0300n 0 526.9700n 0 527.0300n 1.8 527.9700n 1.8 528.0300n 0 534.9700n 0 535.0300n 1.8 535.9700n 1.8 536.0300n 0 559.9700n 0 560.0300n 1.8 560.9700n 1.8 561.0300n 0 567.9700n 0 568.0300n 1.8 568.9700n 1.8 569.0300n 0 593.9700n 0 594.0300n 1.8 594.9700n 1.8 595.0300n 0 601.9700n 0 602.0300n 1.8 602.9700n 1.8 603.0300n 0 619.2200n 0 619.2800n 1.8 620.2200n 1.8 620.2800n 0 627.4700n 0 627.5300n 1.8 628.4700n 1.8 628.5300n 0 635.7200n 0 635.7800n 1.8 636.7200n 1.8 636.7800n 0 643.9700n 0 644.0300n 1.8 644.9700n 1.8 645.0300n 0 652.2200n 0 652.2800n 1.8 653.2200n 1.8 653.2800n 0 660.4700n 0 660.5300n 1.8 661.4700n 1.8 661.5300n 0 668.7200n 0 668.7800n 1.8 669.7200n 1.8 669.7800n 0 676.9700n 0 677.0300n 1.8 677.9700n 1.8 678.0300n 0 684.9700n 0 685.0300n 1.8 685.9700n 1.8 686.0300n 0 692.9700n 0 693.0300n 1.8 693.9700n 1.8 694.0300n 0 700.9700n 0 701.0300n 1.8 701.9700n 1.8 702.0300n 0 708.9720n 0 709.0320n 1.8 709.9720n 1.8 710.0320n 0 717.2220n 0 717.2820n 1.8 718.2220n 1.8 718.2820n 0 725.4720n 0 725.5320n 1.8 726.4720n 1.8 726.5320n 0 733.7200n 0 733.7800n 1.8 734.7200n 1.8 734.7800n 0 741.9700n 0 742.0300n 1.8 742.9700n 1.8 743.0300n 0 750.2200n 0 750.2800n 1.8 751.2200n 1.8 751.2800n 0 758.4750n 0 758.5350n 1.8 759.4750n 1.8 759.5350n 0 766.7250n 0 766.7850n 1.8 767.7250n 1.8 767.7850n 0 774.9750n 0 775.0350n 1.8 775.9750n 1.8 776.0350n 0 783.2200n 0 783.2800n 1.8 784.2200n 1.8 784.2800n 0 791.4700n 0 791.5300n 1.8 792.4700n 1.8 792.5300n 0 799.7200n 0 799.7800n 1.8 800.7200n 1.8 800.7800n 0 807.9800n 0 808.0400n 1.8 808.9800n 1.8 809.0400n 0 816.2300n 0 816.2900n 1.8 817.2300n 1.8 817.2900n 0 824.4800n 0 824.5400n 1.8 825.4800n 1.8 825.5400n 0 832.7200n 0 832.7800n 1.8 833.7200n 1.8 833.7800n 0 840.9700n 0 841.0300n 1.8 841.9700n 1.8 842.0300n 0 849.2200n 0 849.2800n 1.8 850.2200n 1.8 850.2800n 0 857.4730n 0 857.5330n 1.8 858.4730n 1.8 858.5330n 0 956.4730n 0 956.5330n 1.8 957.4730n 1.8 957.5330n 0)
vckv_late_s ckv_late_s 0 pwl(0.0000n 0 9.9700n 0 10.0300n 1.8 10.9700n 1.8 11.0300n 0 19.9700n 0 20.0300n 1.8 20.9700n 1.8 21.0300n 0 29.9700n 0 30.0300n 1.8 30.9700n 1.8 31.0300n 0 39.9700n 0 40.0300n 1.8 40.9700n 1.8 41.0300n 0 48.9700n 0 49.0300n 1.8 49.9700n 1.8 50.0300n 0 57.9700n 0 58.0300n 1.8 58.9700n 1.8 59.0300n 0 66.9700n 0 67.0300n 1.8 67.9700n 1.8 68.0300n 0 75.9700n 0 76.0300n 1.8 76.9700n 1.8 77.0300n 0 87.9700n 0 88.0300n 1.8 88.9700n 1.8 89.0300n 0 99.9700n 0 100.0300n 1.8 100.9700n 1.8 101.0300n 0 111.9700n 0 112.0300n 1.8 112.9700n 1.8 113.0300n 0 123.9700n 0 124.0300n 1.8 124.9700n 1.8 125.0300n 0 867.6230n 0 867.6830n 1.8 868.6230n 1.8 868.6830n 0 877.5230n 0 877.5830n 1.8 878.5230n 1.8 878.5830n 0 887.4230n 0 887.4830n 1.8 888.4230n 1.8 888.4830n 0 898.0730n 0 898.1330n 1.8 899.0730n 1.8 899.1330n 0 907.7230n 0 907.7830n 1.8 908.7230n 1.8 908.7830n 0 918.3730n 0 918.4330n 1.8 919.3730n 1.8 919.4330n 0 927.7730n 0 927.8330n 1.8 928.7730n 1.8 928.8330n 0 938.1730n 0 938.2330n 1.8 939.1730n 1.8 939.2330n 0 948.3230n 0 948.3830n 1.8 949.3230n 1.8 949.3830n 0 966.6230n 0 966.6830n 1.8 967.6230n 1.8 967.6830n 0)
vrst_s rst_s 0 pwl(0.0000n 0 1.0000n 0 1.0600n 1.8 4.0000n 1.8 4.0600n 0)
vfixed_s fixed_s 0 pwl(0.0000n 1.8 130.4700n 1.8 130.5300n 0 864.2200n 0 864.2800n 1.8 954.9700n 1.8 955.0300n 0 963.2200n 0 963.2800n 1.8)
vvmode_s vmode_s 0 pwl(0.0000n 0 617.4700n 0 617.5300n 1.8 864.2200n 1.8 864.2800n 0 954.9700n 0 955.0300n 1.8 963.2200n 1.8 963.2800n 0)
vrealign_s realign_s 0 pwl(0.0000n 0 616.2700n 0 616.3300n 1.8 617.7700n 1.8 617.8300n 0 624.5200n 0 624.5800n 1.8 626.0200n 1.8 626.0800n 0 632.7700n 0 632.8300n 1.8 634.2700n 1.8 634.3300n 0 641.0200n 0 641.0800n 1.8 642.5200n 1.8 642.5800n 0 649.2700n 0 649.3300n 1.8 650.7700n 1.8 650.8300n 0 657.5200n 0 657.5800n 1.8 659.0200n 1.8 659.0800n 0 665.7700n 0 665.8300n 1.8 667.2700n 1.8 667.3300n 0 674.0200n 0 674.0800n 1.8 675.5200n 1.8 675.5800n 0 682.2700n 0 682.3300n 1.8 683.7700n 1.8 683.8300n 0 953.7700n 0 953.8300n 1.8 955.2700n 1.8 955.3300n 0)
vtrim0_s trim0_s 0 pwl(0.0000n 0 625.7200n 0 625.7800n 1.8 633.9700n 1.8 634.0300n 0 642.2200n 0 642.2800n 1.8 650.4700n 1.8 650.5300n 0 658.7200n 0 658.7800n 1.8 666.9700n 1.8 667.0300n 0 675.2200n 0 675.2800n 1.8 683.4700n 1.8 683.5300n 0)
vtrim1_s trim1_s 0 pwl(0.0000n 0 633.9700n 0 634.0300n 1.8 650.4700n 1.8 650.5300n 0 666.9700n 0 667.0300n 1.8 683.4700n 1.8 683.5300n 0)
vtrim2_s trim2_s 0 pwl(0.0000n 1.8 617.4700n 1.8 617.5300n 0 650.4700n 0 650.5300n 1.8)
.tran 0.25n 972.7500n 0 0.1n
