import numpy as np
R, C, N = 1340.0, 127e-15, 1000
for rs in (500.0, 0.0):
    g = N / R
    cap = np.full(N + 1, C / N); cap[0] = cap[-1] = C / (2 * N)
    main = np.full(N + 1, 2 * g); main[0] = g; main[-1] = g
    G = np.diag(main) - np.diag(np.full(N, g), 1) - np.diag(np.full(N, g), -1)
    b = np.zeros(N + 1)
    if rs > 0:
        G[0, 0] += 1 / rs; b[0] = 1 / rs
        unknown = np.arange(N + 1)
    else:
        b = -G[1:, 0]; G = G[1:, 1:]; cap = cap[1:]
    s = 1 / np.sqrt(cap)
    lam, V = np.linalg.eigh(s[:, None] * G * s[None, :])
    # x = 1 - sum_k w_k exp(-lam_k t) in scaled coordinates, final value all ones
    x_inf = np.ones(len(cap))
    coeff = V.T @ (x_inf / s)
    far = (s[-1] * V[-1, :]) * coeff
    def volt(tt):
        return 1 - np.sum(far * np.exp(-lam * tt))
    def cross(level, lo=0.0, hi=2e-9):
        for _ in range(80):
            mid = (lo + hi) / 2
            if volt(mid) < level: lo = mid
            else: hi = mid
        return lo
    d = cross(0.5); sl = cross(0.8) - cross(0.2)
    print("rs=%g far d50=%.4f ps slew=%.4f ps (%.4f RC)" % (rs, d * 1e12, sl * 1e12, sl / (R * C)))
