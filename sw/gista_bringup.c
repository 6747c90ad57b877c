#include "gista.h"

int gista_bringup(unsigned n)
{
    uint32_t ctrl = GISTA_CTRL_ENABLE | GISTA_CTRL_N(n) | GISTA_CTRL_DCO_WAIT(GISTA_DCO_WAIT_CYCLES);
    uint32_t status = 0;
    unsigned polls;

    /* n is passed on as written: the band search decides whether a band reaches it */
    gista_write(GISTA_CTRL, ctrl);
    gista_write(GISTA_CTRL, ctrl | GISTA_CTRL_START);

    for (polls = 0; polls < GISTA_POLL_LIMIT; polls++) {
        gista_wait(GISTA_POLL_CYCLES);
        status = gista_read(GISTA_STATUS);
        if (status & GISTA_STATUS_DONE)
            break;
    }
    if (!(status & GISTA_STATUS_DONE))
        return GISTA_ERR_TIMEOUT;

    if (GISTA_STATUS_ERROR(status) != GISTA_OK)
        return (int)GISTA_STATUS_ERROR(status);

    /* READY: calibrated, but the divider can't run this n */
    if (GISTA_STATUS_STATE(status) == GISTA_STATE_READY)
        return GISTA_ERR_RANGE;

    if (!(status & GISTA_STATUS_LOCKED))
        return GISTA_ERR_TIMEOUT;
    return GISTA_OK;
}

void gista_disable(void)
{
    gista_write(GISTA_CTRL, 0);
}
