"""DCO noise estimate that gives the model's figure"""


def estimate(env, folder):
    print("dco_noise: test estimate", flush=True)
    return {"pn_1m_dbc": -113.0}
