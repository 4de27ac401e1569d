from gertune.measure import fc_3db, integrated_noise, thd_dbc

__all__ = ["fc_3db", "integrated_noise", "thd_dbc"]
