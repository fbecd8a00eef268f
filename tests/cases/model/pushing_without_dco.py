"""Pushing measurement whose DCO deck gave no figure"""


def measure(env, folder):
    print("pushing: test measurement without the DCO's figure", flush=True)
    return {"ref_buffer_push_ps_per_v": 72.0, "ckv_buffer_push_ps_per_v": -234.0, "divider_push_ps_per_v": -8.3,
            "lo_buffer_push_ps_per_v": -3.9, "tdc_interval_push_ps_per_v": 336.0, "tdc_interval_push_lag_deg": 20.0,
            "tdc_step_push_pct_per_v": -32.0, "tdc_step_push_lag_deg": 63.0,
            "retime_delay_ps": 81.0}
