* Held X and X0 inputs at VCM +- X/2, as the crowbarred holds leave them
Vxp xp 0 {1.4+xh*fs/2}
Vxn xn 0 {1.4-xh*fs/2}
Vx0p x0p 0 {1.4+x0h*fs/2}
Vx0n x0n 0 {1.4-x0h*fs/2}
