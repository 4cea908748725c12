* ==============================================================================
* div_stim.inc          Divider sources for a run by hand: N = 14, 3.5 GHz
* ==============================================================================
* The divider bench writes its own div_stim.inc into each run folder.
Vfb fbs 0 PWL(0.000p {1*vdd} 849.643p {1*vdd} 864.643p {0*vdd} 2849.643p {0*vdd} 2864.643p {1*vdd} 4849.643p {1*vdd} 4864.643p {0*vdd} 4992.500p {0*vdd} 5007.500p {1*vdd} 5135.357p {1*vdd} 5150.357p {0*vdd} 5278.214p {0*vdd} 5293.214p {1*vdd} 5421.071p {1*vdd} 5436.071p {0*vdd} 5563.929p {0*vdd} 5578.929p {1*vdd} 5706.786p {1*vdd} 5721.786p {0*vdd} 5849.643p {0*vdd} 5864.643p {1*vdd} 5992.500p {1*vdd} 6007.500p {0*vdd} 6135.357p {0*vdd} 6150.357p {1*vdd} 6278.214p {1*vdd} 6293.214p {0*vdd} 6421.071p {0*vdd} 6436.071p {1*vdd} 6563.929p {1*vdd} 6578.929p {0*vdd} 6706.786p {0*vdd} 6721.786p {1*vdd} 6849.643p {1*vdd} 6864.643p {0*vdd} 6992.500p {0*vdd} 7007.500p {1*vdd} 7135.357p {1*vdd} 7150.357p {0*vdd} 7278.214p {0*vdd} 7293.214p {1*vdd} 7421.071p {1*vdd} 7436.071p {0*vdd} 7563.929p {0*vdd} 7578.929p {1*vdd} 7706.786p {1*vdd} 7721.786p {0*vdd} 7849.643p {0*vdd} 7864.643p {1*vdd} 7992.500p {1*vdd} 8007.500p {0*vdd} 8135.357p {0*vdd} 8150.357p {1*vdd} 8278.214p {1*vdd} 8293.214p {0*vdd} 8421.071p {0*vdd} 8436.071p {1*vdd} 8563.929p {1*vdd} 8578.929p {0*vdd} 8706.786p {0*vdd} 8721.786p {1*vdd} 8849.643p {1*vdd} 8864.643p {0*vdd} 8992.500p {0*vdd} 9007.500p {1*vdd} 9135.357p {1*vdd} 9150.357p {0*vdd} 9278.214p {0*vdd} 9293.214p {1*vdd} 9421.071p {1*vdd} 9436.071p {0*vdd} 9563.929p {0*vdd} 9578.929p {1*vdd} 9706.786p {1*vdd} 9721.786p {0*vdd} 9849.643p {0*vdd} 9864.643p {1*vdd} 9992.500p {1*vdd} 10007.500p {0*vdd} 10135.357p {0*vdd} 10150.357p {1*vdd} 10278.214p {1*vdd} 10293.214p {0*vdd} 10421.071p {0*vdd} 10436.071p {1*vdd} 10563.929p {1*vdd} 10578.929p {0*vdd} 10706.786p {0*vdd} 10721.786p {1*vdd} 10849.643p {1*vdd} 10864.643p {0*vdd} 10992.500p {0*vdd} 11007.500p {1*vdd} 11135.357p {1*vdd} 11150.357p {0*vdd} 11278.214p {0*vdd} 11293.214p {1*vdd} 11421.071p {1*vdd} 11436.071p {0*vdd} 11563.929p {0*vdd} 11578.929p {1*vdd} 11706.786p {1*vdd} 11721.786p {0*vdd} 11849.643p {0*vdd} 11864.643p {1*vdd} 11992.500p {1*vdd} 12007.500p {0*vdd} 12135.357p {0*vdd} 12150.357p {1*vdd} 12278.214p {1*vdd} 12293.214p {0*vdd} 12421.071p {0*vdd} 12436.071p {1*vdd} 12563.929p {1*vdd} 12578.929p {0*vdd} 12706.786p {0*vdd} 12721.786p {1*vdd} 12849.643p {1*vdd} 12864.643p {0*vdd} 12992.500p {0*vdd} 13007.500p {1*vdd} 13135.357p {1*vdd} 13150.357p {0*vdd} 13278.214p {0*vdd} 13293.214p {1*vdd} 13421.071p {1*vdd} 13436.071p {0*vdd} 13563.929p {0*vdd} 13578.929p {1*vdd} 13706.786p {1*vdd} 13721.786p {0*vdd} 13849.643p {0*vdd} 13864.643p {1*vdd} 13992.500p {1*vdd} 14007.500p {0*vdd} 14135.357p {0*vdd} 14150.357p {1*vdd} 14278.214p {1*vdd} 14293.214p {0*vdd} 14421.071p {0*vdd} 14436.071p {1*vdd} 14563.929p {1*vdd} 14578.929p {0*vdd} 14706.786p {0*vdd} 14721.786p {1*vdd} 14849.643p {1*vdd} 14864.643p {0*vdd} 14992.500p {0*vdd} 15007.500p {1*vdd} 15135.357p {1*vdd} 15150.357p {0*vdd} 15278.214p {0*vdd} 15293.214p {1*vdd} 15421.071p {1*vdd} 15436.071p {0*vdd} 15563.929p {0*vdd} 15578.929p {1*vdd} 15706.786p {1*vdd} 15721.786p {0*vdd} 15849.643p {0*vdd} 15864.643p {1*vdd} 15992.500p {1*vdd} 16007.500p {0*vdd} 16135.357p {0*vdd} 16150.357p {1*vdd} 16278.214p {1*vdd} 16293.214p {0*vdd} 16421.071p {0*vdd} 16436.071p {1*vdd} 16563.929p {1*vdd} 16578.929p {0*vdd} 16706.786p {0*vdd} 16721.786p {1*vdd} 16849.643p {1*vdd} 16864.643p {0*vdd} 16992.500p {0*vdd} 17007.500p {1*vdd})
Vref refs 0 PWL(0.000p {0*vdd} 678.214p {0*vdd} 693.214p {1*vdd} 2678.214p {1*vdd} 2693.214p {0*vdd} 4678.214p {0*vdd} 4693.214p {1*vdd} 6678.214p {1*vdd} 6693.214p {0*vdd} 8706.786p {0*vdd} 8721.786p {1*vdd} 10706.786p {1*vdd} 10721.786p {0*vdd} 12706.786p {0*vdd} 12721.786p {1*vdd} 14706.786p {1*vdd} 14721.786p {0*vdd} 16706.786p {0*vdd} 16721.786p {1*vdd} 18706.786p {1*vdd} 18721.786p {0*vdd})
Vrstb rstbs 0 PWL(0.000p {0*vdd} 2809.643p {0*vdd} 2824.643p {1*vdd})
Vinj injs 0 PWL(0.000p {1*vdd} 14706.786p {1*vdd} 14721.786p {0*vdd})
