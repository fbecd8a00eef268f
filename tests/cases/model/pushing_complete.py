"""Pushing measurement that gives every figure the model needs"""


def measure(env, folder):
    print("pushing: test measurement with every figure", flush=True)
    return {"dco_push_mhz_per_v": -5.0, "ref_buffer_push_ps_per_v": 72.0, "ckv_buffer_push_ps_per_v": -234.0,
            "divider_push_ps_per_v": -8.3, "lo_buffer_push_ps_per_v": -3.9, "tdc_interval_push_ps_per_v": 336.0,
            "tdc_interval_push_lag_deg": 20.0,
            "tdc_step_push_pct_per_v": -32.0, "tdc_step_push_lag_deg": 63.0, "retime_delay_ps": 81.0}
