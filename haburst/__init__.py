"""haburst: switchable voltage-mode serial driver cells for IHP SG13G2."""
