* one diode card for the cache key test
*------------------------------------------------------------------------------
* model_card.lib           a card whose parameter the test changes
*------------------------------------------------------------------------------
.model dcache D (is=1e-15 cj0=100f rs=10)
