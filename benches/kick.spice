* START KICK
* The devices are silent in a transient, so a short seeded current pulse starts the tank.
.param kick_amp = {20u * (1 + 0.25 * agauss(0, 1, 1))}
Ikick 0 lp PWL(0 0 100p {kick_amp} 600p {kick_amp} 700p 0)
