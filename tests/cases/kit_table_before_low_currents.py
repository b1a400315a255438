# Figures of the sky130A device table before the currents below 10 nA and the switches longer than 1 um were added,
# copied from beacon_weights/kits/sky130a_table.py. They are every section's 10 nA point and the off current.
VALUES = {
    'sky130_fd_pr__nfet_01v8': {
        'early_voltage': {
            '10e-9': {
                4.0: {
                    'w': 1.5,
                    'vgs': 0.46199,
                    'va': {
                        0.2: 5.261,
                        0.3: 6.816,
                        0.4: 7.464,
                        0.5: 7.835,
                        0.6: 8.095,
                        0.7: 8.3,
                        0.8: 8.475,
                        0.9: 8.631,
                        1.0: 8.775,
                    },
                },
                6.0: {
                    'w': 1.5,
                    'vgs': 0.4711,
                    'va': {
                        0.2: 6.544,
                        0.3: 8.617,
                        0.4: 9.348,
                        0.5: 9.71,
                        0.6: 9.944,
                        0.7: 10.12,
                        0.8: 10.27,
                        0.9: 10.41,
                        1.0: 10.54,
                    },
                },
                8.0: {
                    'w': 1.5,
                    'vgs': 0.47943,
                    'va': {
                        0.2: 7.311,
                        0.3: 9.801,
                        0.4: 10.61,
                        0.5: 10.98,
                        0.6: 11.2,
                        0.7: 11.37,
                        0.8: 11.51,
                        0.9: 11.63,
                        1.0: 11.75,
                    },
                },
                10.0: {
                    'w': 1.5,
                    'vgs': 0.48845,
                    'va': {
                        0.2: 7.448,
                        0.3: 10.1,
                        0.4: 10.95,
                        0.5: 11.33,
                        0.6: 11.56,
                        0.7: 11.73,
                        0.8: 11.87,
                        0.9: 11.99,
                        1.0: 12.11,
                    },
                },
                12.0: {
                    'w': 1.5,
                    'vgs': 0.49598,
                    'va': {
                        0.2: 7.56,
                        0.3: 10.37,
                        0.4: 11.27,
                        0.5: 11.66,
                        0.6: 11.9,
                        0.7: 12.07,
                        0.8: 12.21,
                        0.9: 12.33,
                        1.0: 12.45,
                    },
                },
                16.0: {
                    'w': 1.5,
                    'vgs': 0.50813,
                    'va': {
                        0.2: 7.734,
                        0.3: 10.85,
                        0.4: 11.85,
                        0.5: 12.27,
                        0.6: 12.52,
                        0.7: 12.69,
                        0.8: 12.83,
                        0.9: 12.96,
                        1.0: 13.08,
                    },
                },
                0.35: {
                    'w': 1.0,
                    'vgs': 0.45428,
                    'va': {
                        0.2: 1.654,
                        0.3: 2.06,
                        0.4: 2.301,
                        0.5: 2.468,
                        0.6: 2.594,
                        0.7: 2.694,
                        0.8: 2.778,
                        0.9: 2.85,
                        1.0: 2.913,
                    },
                },
                0.5: {
                    'w': 1.0,
                    'vgs': 0.45599,
                    'va': {
                        0.2: 2.418,
                        0.3: 3.223,
                        0.4: 3.736,
                        0.5: 4.101,
                        0.6: 4.377,
                        0.7: 4.594,
                        0.8: 4.771,
                        0.9: 4.919,
                        1.0: 5.044,
                    },
                },
                1.0: {
                    'w': 1.0,
                    'vgs': 0.44928,
                    'va': {
                        0.2: 2.488,
                        0.3: 3.196,
                        0.4: 3.611,
                        0.5: 3.908,
                        0.6: 4.144,
                        0.7: 4.344,
                        0.8: 4.52,
                        0.9: 4.68,
                        1.0: 4.828,
                    },
                },
                2.0: {
                    'w': 1.0,
                    'vgs': 0.46192,
                    'va': {
                        0.2: 3.419,
                        0.3: 4.266,
                        0.4: 4.677,
                        0.5: 4.947,
                        0.6: 5.154,
                        0.7: 5.328,
                        0.8: 5.482,
                        0.9: 5.623,
                        1.0: 5.756,
                    },
                },
                20.0: {
                    'w': 1.5,
                    'vgs': 0.51778,
                    'va': {
                        0.2: 7.86,
                        0.3: 11.27,
                        0.4: 12.37,
                        0.5: 12.83,
                        0.6: 13.08,
                        0.7: 13.26,
                        0.8: 13.41,
                        0.9: 13.54,
                        1.0: 13.65,
                    },
                },
            },
        },
        'sigma_id_sqrt_wl': {
            '10e-9': {
                4.0: {'combined': 0.08691, 'ngspice': 0.1858, 'design': 0.1858},
                6.0: {'combined': 0.08885, 'ngspice': 0.1832, 'design': 0.1832},
                8.0: {'combined': 0.08912, 'ngspice': 0.1761, 'design': 0.1761},
                10.0: {'combined': 0.08613, 'ngspice': 0.1687, 'design': 0.1687},
                12.0: {'combined': 0.0855, 'ngspice': 0.1689, 'design': 0.1689},
                16.0: {'combined': 0.08719, 'ngspice': 0.1579, 'design': 0.1579},
                2.0: {'combined': 0.09098, 'ngspice': 0.1834, 'design': 0.1834},
                20.0: {'combined': 0.0839, 'ngspice': 0.1589, 'design': 0.1589},
            },
        },
        'sigma_id_sqrt_wl_corners': {
            'ss': {
                '10e-9': {
                    4.0: {'combined': 0.1105, 'ngspice': 0.2094, 'design': 0.2094},
                    6.0: {'combined': 0.1105, 'ngspice': 0.1976, 'design': 0.1976},
                    8.0: {'combined': 0.1099, 'ngspice': 0.1874, 'design': 0.1874},
                    10.0: {'combined': 0.1073, 'ngspice': 0.1782, 'design': 0.1782},
                    12.0: {'combined': 0.1016, 'ngspice': 0.1778, 'design': 0.1778},
                    16.0: {'combined': 0.1044, 'ngspice': 0.1642, 'design': 0.1642},
                    2.0: {'combined': 0.1228, 'ngspice': 0.2117, 'design': 0.2117},
                    20.0: {'combined': 0.1021, 'ngspice': 0.1564, 'design': 0.1564},
                },
            },
            'ff': {
                '10e-9': {
                    4.0: {'combined': 0.06799, 'ngspice': 0.1494, 'design': 0.1494},
                    6.0: {'combined': 0.0701, 'ngspice': 0.1401, 'design': 0.1401},
                    8.0: {'combined': 0.0697, 'ngspice': 0.1366, 'design': 0.1366},
                    10.0: {'combined': 0.0702, 'ngspice': 0.1388, 'design': 0.1388},
                    12.0: {'combined': 0.06509, 'ngspice': 0.1335, 'design': 0.1335},
                    16.0: {'combined': 0.06397, 'ngspice': 0.1352, 'design': 0.1352},
                    2.0: {'combined': 0.07711, 'ngspice': 0.1452, 'design': 0.1452},
                    20.0: {'combined': 0.06755, 'ngspice': 0.1317, 'design': 0.1317},
                },
            },
        },
        'mismatch_at_size': {
            '0.5x0.5': {
                'sigma_id': {
                    'tt': {'10e-9': {'combined': 0.3082, 'ngspice': 0.35, 'design': 0.35}},
                    'ss': {'10e-9': {'combined': 0.3798, 'ngspice': 0.3556, 'design': 0.3798}},
                    'ff': {'10e-9': {'combined': 0.239, 'ngspice': 0.2942, 'design': 0.2942}},
                },
                'sigma_vgs': {
                    'tt': {'10e-9': {'combined': 0.01279, 'ngspice': 0.01473, 'design': 0.01473}},
                    'ss': {'10e-9': {'combined': 0.01311, 'ngspice': 0.01312, 'design': 0.01312}},
                    'ff': {'10e-9': {'combined': 0.01317, 'ngspice': 0.0158, 'design': 0.0158}},
                },
            },
            '0.5x1': {
                'sigma_id': {
                    'tt': {'10e-9': {'combined': 0.1881, 'ngspice': 0.2334, 'design': 0.2334}},
                    'ss': {'10e-9': {'combined': 0.2263, 'ngspice': 0.2571, 'design': 0.2571}},
                    'ff': {'10e-9': {'combined': 0.1456, 'ngspice': 0.2115, 'design': 0.2115}},
                },
                'sigma_vgs': {
                    'tt': {'10e-9': {'combined': 0.008037, 'ngspice': 0.009973, 'design': 0.009973}},
                    'ss': {'10e-9': {'combined': 0.007943, 'ngspice': 0.009404, 'design': 0.009404}},
                    'ff': {'10e-9': {'combined': 0.007988, 'ngspice': 0.01192, 'design': 0.01192}},
                },
            },
            '0.5x2': {
                'sigma_id': {
                    'tt': {'10e-9': {'combined': 0.1125, 'ngspice': 0.1797, 'design': 0.1797}},
                    'ss': {'10e-9': {'combined': 0.1424, 'ngspice': 0.2074, 'design': 0.2074}},
                    'ff': {'10e-9': {'combined': 0.08715, 'ngspice': 0.1449, 'design': 0.1449}},
                },
                'sigma_vgs': {
                    'tt': {'10e-9': {'combined': 0.004908, 'ngspice': 0.00782, 'design': 0.00782}},
                    'ss': {'10e-9': {'combined': 0.005077, 'ngspice': 0.007456, 'design': 0.007456}},
                    'ff': {'10e-9': {'combined': 0.005072, 'ngspice': 0.008226, 'design': 0.008226}},
                },
            },
            '1x1': {
                'sigma_id': {
                    'tt': {'10e-9': {'combined': 0.1162, 'ngspice': 0.1796, 'design': 0.1796}},
                    'ss': {'10e-9': {'combined': 0.1298, 'ngspice': 0.1667, 'design': 0.1667}},
                    'ff': {'10e-9': {'combined': 0.09557, 'ngspice': 0.1467, 'design': 0.1467}},
                },
                'sigma_vgs': {
                    'tt': {'10e-9': {'combined': 0.004534, 'ngspice': 0.007101, 'design': 0.007101}},
                    'ss': {'10e-9': {'combined': 0.004386, 'ngspice': 0.005857, 'design': 0.005857}},
                    'ff': {'10e-9': {'combined': 0.004713, 'ngspice': 0.007107, 'design': 0.007107}},
                },
            },
            '1x4': {
                'sigma_id': {
                    'tt': {'10e-9': {'combined': 0.04795, 'ngspice': 0.08907, 'design': 0.08907}},
                    'ss': {'10e-9': {'combined': 0.0586, 'ngspice': 0.09664, 'design': 0.09664}},
                    'ff': {'10e-9': {'combined': 0.03728, 'ngspice': 0.0716, 'design': 0.0716}},
                },
                'sigma_vgs': {
                    'tt': {'10e-9': {'combined': 0.002051, 'ngspice': 0.003821, 'design': 0.003821}},
                    'ss': {'10e-9': {'combined': 0.002054, 'ngspice': 0.003429, 'design': 0.003429}},
                    'ff': {'10e-9': {'combined': 0.00208, 'ngspice': 0.003935, 'design': 0.003935}},
                },
            },
            '1.5x10': {
                'sigma_id': {
                    'tt': {'10e-9': {'combined': 0.02199, 'ngspice': 0.04471, 'design': 0.04471}},
                    'ss': {'10e-9': {'combined': 0.028, 'ngspice': 0.04522, 'design': 0.04522}},
                    'ff': {'10e-9': {'combined': 0.0169, 'ngspice': 0.03631, 'design': 0.03631}},
                },
                'sigma_vgs': {
                    'tt': {'10e-9': {'combined': 0.0009554, 'ngspice': 0.00193, 'design': 0.00193}},
                    'ss': {'10e-9': {'combined': 0.001005, 'ngspice': 0.001627, 'design': 0.001627}},
                    'ff': {'10e-9': {'combined': 0.0009485, 'ngspice': 0.002017, 'design': 0.002017}},
                },
            },
        },
    },
    'sky130_fd_pr__pfet_01v8': {
        'sigma_id_sqrt_wl': {'10e-9': {0.5: {'combined': 0.09998, 'ngspice': 0.1165, 'design': 0.1165}}},
        'mismatch_at_size': {
            '0.42x0.5': {
                'sigma_id': {
                    'tt': {'10e-9': {'combined': 0.2072, 'ngspice': 0.2175, 'design': 0.2175}},
                    'ss': {'10e-9': {'combined': 0.2584, 'ngspice': 0.2837, 'design': 0.2837}},
                    'ff': {'10e-9': {'combined': 0.1855, 'ngspice': 0.1763, 'design': 0.1855}},
                },
                'sigma_vgs': {
                    'tt': {'10e-9': {'combined': 0.01288, 'ngspice': 0.01344, 'design': 0.01344}},
                    'ss': {'10e-9': {'combined': 0.01261, 'ngspice': 0.01319, 'design': 0.01319}},
                    'ff': {'10e-9': {'combined': 0.01201, 'ngspice': 0.01461, 'design': 0.01461}},
                },
            },
            '0.84x0.5': {
                'sigma_id': {
                    'tt': {'10e-9': {'combined': 0.163, 'ngspice': 0.1696, 'design': 0.1696}},
                    'ss': {'10e-9': {'combined': 0.1786, 'ngspice': 0.2058, 'design': 0.2058}},
                    'ff': {'10e-9': {'combined': 0.1477, 'ngspice': 0.1619, 'design': 0.1619}},
                },
                'sigma_vgs': {
                    'tt': {'10e-9': {'combined': 0.009174, 'ngspice': 0.009451, 'design': 0.009451}},
                    'ss': {'10e-9': {'combined': 0.008852, 'ngspice': 0.009669, 'design': 0.009669}},
                    'ff': {'10e-9': {'combined': 0.008678, 'ngspice': 0.0103, 'design': 0.0103}},
                },
            },
            '1x1': {
                'sigma_id': {
                    'tt': {'10e-9': {'combined': 0.1034, 'ngspice': 0.1122, 'design': 0.1122}},
                    'ss': {'10e-9': {'combined': 0.1225, 'ngspice': 0.133, 'design': 0.133}},
                    'ff': {'10e-9': {'combined': 0.09623, 'ngspice': 0.09327, 'design': 0.09623}},
                },
                'sigma_vgs': {
                    'tt': {'10e-9': {'combined': 0.005918, 'ngspice': 0.006381, 'design': 0.006381}},
                    'ss': {'10e-9': {'combined': 0.005907, 'ngspice': 0.006466, 'design': 0.006466}},
                    'ff': {'10e-9': {'combined': 0.005908, 'ngspice': 0.006092, 'design': 0.006092}},
                },
            },
            '1x4': {
                'sigma_id': {
                    'tt': {'10e-9': {'combined': 0.04735, 'ngspice': 0.05321, 'design': 0.05321}},
                    'ss': {'10e-9': {'combined': 0.06392, 'ngspice': 0.06634, 'design': 0.06634}},
                    'ff': {'10e-9': {'combined': 0.04183, 'ngspice': 0.04444, 'design': 0.04444}},
                },
                'sigma_vgs': {
                    'tt': {'10e-9': {'combined': 0.002803, 'ngspice': 0.003163, 'design': 0.003163}},
                    'ss': {'10e-9': {'combined': 0.00303, 'ngspice': 0.003156, 'design': 0.003156}},
                    'ff': {'10e-9': {'combined': 0.002847, 'ngspice': 0.003167, 'design': 0.003167}},
                },
            },
            '2x4': {
                'sigma_id': {
                    'tt': {'10e-9': {'combined': 0.03655, 'ngspice': 0.03953, 'design': 0.03953}},
                    'ss': {'10e-9': {'combined': 0.04531, 'ngspice': 0.05038, 'design': 0.05038}},
                    'ff': {'10e-9': {'combined': 0.03022, 'ngspice': 0.03186, 'design': 0.03186}},
                },
                'sigma_vgs': {
                    'tt': {'10e-9': {'combined': 0.00214, 'ngspice': 0.002312, 'design': 0.002312}},
                    'ss': {'10e-9': {'combined': 0.002139, 'ngspice': 0.002355, 'design': 0.002355}},
                    'ff': {'10e-9': {'combined': 0.001991, 'ngspice': 0.002244, 'design': 0.002244}},
                },
            },
        },
        'off_current': {
            1.98: {
                0.42: {0.15: 3.391e-09, 0.35: 9.83e-12, 0.5: 7.422e-13, 0.75: 2.501e-13, 1.0: 1.411e-13},
                0.84: {0.15: 7.224e-09, 0.35: 1.669e-12, 0.5: 3.222e-13, 0.75: 1.128e-13, 1.0: 6.751e-14},
            },
            1.62: {
                0.42: {0.15: 2.283e-07, 0.35: 6.307e-09, 0.5: 1.306e-09, 0.75: 5.488e-10, 1.0: 3.386e-10},
                0.84: {0.15: 4.654e-07, 0.35: 3.065e-09, 0.5: 7.708e-10, 0.75: 2.886e-10, 1.0: 1.709e-10},
            },
        },
    },
}
